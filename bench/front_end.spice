.subckt front_end RFP RFN VG pdbm=-56 ton=10u toff=40u lshunt=424n

* 50 OHM PORT
* The carrier is multiplied by a PWL envelope with 100 ns edges and is exactly zero outside
* the window, so the time step can grow between bursts. The PWL corners are breakpoints.
* The open-circuit peak sqrt(8*50*P) delivers the available power P to a matched load.
VENV ENV 0 PWL(0 0 {ton} 0 {ton+100n} 1 {toff-100n} 1 {toff} 0)
BPORT PORT 0 V={sqrt(0.4)*pow(10, pdbm/20)}*v(ENV)*sin(2*3.14159265358979*433.92e6*time)
RPORT PORT BALIN 50
XMATCH BALIN RFP RFN VG front_end_match lshunt={lshunt}
.ends

.subckt front_end_match BALIN RFP RFN VG lshunt=424n

* LATTICE BALUN
* 175 nH and 0.78 pF resonate at 433.92 MHz (Z0 = 473 ohm), so the outputs are balanced
* and the port is raised to about 4.5 kohm differential. Series resistance is wL/30.
LBP BALIN BALP1 175n
RBP BALP1 BALP 15.9
CBN BALIN BALN 0.78p
CBP 0 BALP 0.78p
LBN 0 BALN1 175n
RBN BALN1 BALN 15.9

* DC BLOCK AND MATCH
* 45 fF in series with each pin finishes the step up to the tank resistance. Larger values
* add to the tank capacitance, lower the parallel resistance of the inductors and cost swing
* (0.1 pF loses 0.4 dB more, 0.2 pF 1.3 dB more).
CSP BALP RFP 45f
CSN BALN RFN 45f

* SHUNT INDUCTORS TO VG
* They resonate the pin, the series capacitor and the detector gates, tuned once by AC
* sweep (bench/match.spice) on the extracted core at tt for the peak differential swing
* at 433.92 MHz, and kept at every corner. Series resistance is wL/30.
LSP RFP RFP1 {lshunt}
RSP RFP1 VG {2*3.14159265358979*433.92e6*lshunt/30}
LSN RFN RFN1 {lshunt}
RSN RFN1 VG {2*3.14159265358979*433.92e6*lshunt/30}

* PAD, ESD AND WIRING
CPADP RFP 0 250f
CPADN RFN 0 250f
.ends

* LOW-FREQUENCY EQUIVALENT
* For testbenches with no RF input. The inductors are shorts at baseband and keep
* only their series resistance, so the gates still take their DC from VG through
* the match, while the 433.92 MHz tank, whose ringing after every start-up edge
* would hold ngspice at 0.1 ns steps, is left out.
.subckt front_end_silent RFP RFN VG
RSP RFP VG 38.5
RSN RFN VG 38.5
CPADP RFP 0 250f
CPADN RFN 0 250f
CSP RFP 0 45f
CSN RFN 0 45f
.ends
