.subckt lesvane_comparator VDD VSS INP INN VBP VBN COMP

* PREAMPLIFIER TAIL, ONE VBN UNIT
XMT1 tail_first VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR, 5 AGAINST 8 UNITS
* The width ratio sets the rising threshold near 20 mV. Every unit is its own
* instance so that each draws its own mismatch.
XMIP1 first_p INP tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP2 first_p INP tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP3 first_p INP tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP4 first_p INP tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP5 first_p INP tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN1 first_n INN tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN2 first_n INN tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN3 first_n INN tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN4 first_n INN tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN5 first_n INN tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN6 first_n INN tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN7 first_n INN tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN8 first_n INN tail_first VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PREAMPLIFIER LOADS
XMLP1 first_p first_p VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLP2 first_p first_p VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLN1 first_n first_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLN2 first_n first_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HYSTERESIS STAGE TAIL, TWO VBP UNITS
* One instance with mult, since the tail's own draw serves nothing.
XMU tail_second VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

* HYSTERESIS STAGE PAIR
XMSP1 second_p first_p tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP2 second_p first_p tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP3 second_p first_p tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP4 second_p first_p tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN1 second_n first_n tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN2 second_n first_n tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN3 second_n first_n tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN4 second_n first_n tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CROSS-COUPLED LOAD
* Each cross-coupled side carries one narrow long device more than its diode side,
* about a tenth more current, which gives about 4 mV of hysteresis.
XMDP1 second_p second_p VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 second_p second_p VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP1 second_p second_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP2 second_p second_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP3 second_p second_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN1 second_n second_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN2 second_n second_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN1 second_n second_p VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN2 second_n second_p VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN3 second_n second_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT STAGE
XMO drive second_p VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMR1 drive VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Weak pull-up that holds drive high while VBN is at VSS, so COMP is low in
* power-down. It carries no current at rest because drive is then high.
XMK1 keep VBN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK2 drive VBN keep VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNI COMP drive VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI COMP drive VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
CW1 first_p VSS 3f
CW2 first_n VSS 3f
CW3 second_p VSS 3f
CW4 second_n VSS 3f
CW5 drive VSS 2f
CW6 COMP VSS 2f

.ends lesvane_comparator
