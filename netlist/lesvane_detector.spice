.subckt lesvane_detector VDD VSS RFP RFN VG VBN_DET VS_SIG VS_REF

* SENSE PAIR
* Each device is three fingers of W=5 L=0.25 at 250 nA, drawn as separate instances for
* their own mismatch draws. The p-well is tied to VS_SIG to remove the body effect.
XSP1 VDD RFP VS_SIG VS_SIG sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP2 VDD RFP VS_SIG VS_SIG sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP3 VDD RFP VS_SIG VS_SIG sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN1 VDD RFN VS_SIG VS_SIG sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN2 VDD RFN VS_SIG VS_SIG sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN3 VDD RFN VS_SIG VS_SIG sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* DUMMY PAIR
XRP1 VDD VG VS_REF VS_REF sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP2 VDD VG VS_REF VS_REF sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP3 VDD VG VS_REF VS_REF sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRN1 VDD VG VS_REF VS_REF sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRN2 VDD VG VS_REF VS_REF sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRN3 VDD VG VS_REF VS_REF sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ISOLATED P-WELLS
* Each pair sits in its own p-well over deep n-well, about 16 um by 9 um (estimate). The kit's
* pw2dn model has a series resistance near 1e-11 ohm at this area, which makes the operating
* point singular in ngspice, so the well junction uses pw2nd_05v5 with rs_int=0. Its
* capacitance is higher than the well's, and is still small against the 5 pF on each node.
XDWSIG VS_SIG VDD sky130_fd_pr__diode_pw2nd_05v5 area=144 perim=50 rs_int=0
XDWREF VS_REF VDD sky130_fd_pr__diode_pw2nd_05v5 area=144 perim=50 rs_int=0

* SENSE TAIL
XTS1 VS_SIG VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS2 VS_SIG VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS3 VS_SIG VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS4 VS_SIG VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS5 VS_SIG VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS6 VS_SIG VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMMY TAIL
XTR1 VS_REF VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR2 VS_REF VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR3 VS_REF VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR4 VS_REF VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR5 VS_REF VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR6 VS_REF VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
CWSIG VS_SIG VSS 5f   $ wire estimate
CWREF VS_REF VSS 5f   $ wire estimate
CWVG VG VSS 3f        $ wire estimate, dummy gate line
.ends
