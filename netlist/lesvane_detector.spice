.subckt lesvane_detector VDD VSS RFP RFN VG VBN_DET VS_SIG VS_REF

* SENSE PAIR
* Three fingers a side of W=5 L=0.25 at 250 nA, each its own instance for its own
* mismatch draw. Low-threshold devices carry about a fifth of the flicker noise of
* nfet_01v8 at the same gate area and response. The p-well is tied to VS_SIG to
* remove the body effect.
XSP1 VDD RFP VS_SIG VS_SIG sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP2 VDD RFP VS_SIG VS_SIG sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP3 VDD RFP VS_SIG VS_SIG sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN1 VDD RFN VS_SIG VS_SIG sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN2 VDD RFN VS_SIG VS_SIG sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN3 VDD RFN VS_SIG VS_SIG sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* DUMMY PAIR
XRP1 VDD VG VS_REF VS_REF sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP2 VDD VG VS_REF VS_REF sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP3 VDD VG VS_REF VS_REF sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRN1 VDD VG VS_REF VS_REF sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRN2 VDD VG VS_REF VS_REF sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRN3 VDD VG VS_REF VS_REF sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TAILS
* Six units a side at the W/L of the VBN_DET unit, one instance each with mult because
* the tails' own draws only move the DC between VS_SIG and VS_REF, which the amplifier
* blocks. L=20, the longest binned length, keeps their flicker current small against
* the pair's gm.
XTS VS_SIG VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6
XTR VS_REF VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6

.ends
