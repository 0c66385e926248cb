* Macro under test with its supply, enable and clock, shared by the chain testbenches; each deck adds its RF port
.include netlist/lesvane.spice
.include bench/front_end.spice
.include tb/qualifier_cosim.spice

* SUPPLY
* The supply ramps from supply_start at time zero, so RF benches can start with
* VDD already up and count from the EN edge alone.
VSUPPLY SUPPLY RIPPLE pwl(0 {supply_start*vdd} {t_ramp} {vdd})
VRIPPLE RIPPLE 0 sin(0 {ripple} 100k)
RSUPPLY SUPPLY VDD 1

* ENABLE AND CLOCK
* A driver of about 1 kohm with real edges; EN may rise with the supply (t_en = 0).
VENABLE ENABLE 0 pwl(0 0 {t_en} 0 {t_en + t_en_rise} {vdd})
RENABLE ENABLE EN 1k
VCLOCK CLOCK 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
RCLOCK CLOCK CLK 200

* MACRO
XMACRO VDD 0 RFP RFN VG EN OTA_RST OTA_FAST COMP BIAS_OK lesvane_analog
XQUAL VDD 0 CLK EN BIAS_OK COMP OTA_RST OTA_FAST WAKE qualifier_cosim
* pin and wiring load of WAKE
CWAKE WAKE 0 20f
