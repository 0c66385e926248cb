offset spread of the chain's threshold at one corner
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/front_end.spice
.options sparse

* SUPPLY AND CONTROLS
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VENABLE ENABLE 0 {vdd}
RENABLE ENABLE EN 1k
VLOW LOW 0 0
RRESET LOW OTA_RST 1k
RFAST LOW OTA_FAST 1k

* DETECTOR
* One detector holds every amplifier's input capacitors at their DC level; they
* block it, so its own mismatch does not reach OUT.
XRF RFP RFN VG_SHARED front_end_silent
XBIASDET VDD 0 EN VG_SHARED VREF_SHARED VBN_DET VBP_SHARED VBN_SHARED OK_SHARED lesvane_bias
XDET VDD 0 RFP RFN VG_SHARED VBN_DET VS_SIG VS_REF lesvane_detector

* THRESHOLD SHIFT
* Every comparator's reference input sits VSHIFT above its own VREF.
VSHIFT SHIFT 0 pwl(0 0 2u 10m 54u 36m)

* COPIES
* Every block is its own instance, so each copy draws its own mismatch, as a
* separate die would.
@COPIES@

.control
set num_threads=1
tran 200n 54u 0 200n
@MEASURES@
rusage time
.endc
.end
