.subckt lesvane_comparator VDD VSS INP INN VBP VBN COMP

* REFERENCE CURRENT
* The reference is two lvt Vgs at low density less the Vgs of MF, across RB. It falls with
* temperature a little faster than the input pair's mobility does, so the pair's offset
* falls from about 21 mV at -20 C to 19 mV at 85 C, as the detector's responsivity does.
* MF runs at a far higher density than the diodes, and the PTAT part of the difference sets
* the slope. VBN has no load inside the block.
XMB gate_stack VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 gate_stack gate_stack stack_mid VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD2 stack_mid stack_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF ref_drain gate_stack ref_source VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB ref_source VSS VSS sky130_fd_pr__res_high_po_0p35 l=3200  $ 3.0 Mohm
XMPD ref_drain ref_drain VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM tail_gate ref_drain VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND tail_gate tail_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PREAMPLIFIER TAIL, FOUR REFERENCE UNITS
* Wide units, so that VDsat stays near 40 mV against about 100 mV of tail at ss, 1.62 V, -20 C.
XMT tail_first tail_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4

* INPUT PAIR, 4 AGAINST 5 UNITS
* Each unit is four lvt W=0.42 L=8 devices in series, so the pair sits in moderate to
* strong inversion at 240 nA and the offset of the width ratio follows the tail current
* rather than UT. Regular-Vt devices leave the tail under 20 mV at ss and -20 C. Each
* device is its own instance for its own mismatch draw.
XMIP11 first_p INP inp_1_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP12 inp_1_1 INP inp_1_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP13 inp_1_2 INP inp_1_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP14 inp_1_3 INP tail_first VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP21 first_p INP inp_2_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP22 inp_2_1 INP inp_2_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP23 inp_2_2 INP inp_2_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP24 inp_2_3 INP tail_first VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP31 first_p INP inp_3_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP32 inp_3_1 INP inp_3_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP33 inp_3_2 INP inp_3_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP34 inp_3_3 INP tail_first VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP41 first_p INP inp_4_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP42 inp_4_1 INP inp_4_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP43 inp_4_2 INP inp_4_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP44 inp_4_3 INP tail_first VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN11 first_n INN inn_1_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN12 inn_1_1 INN inn_1_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN13 inn_1_2 INN inn_1_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN14 inn_1_3 INN tail_first VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN21 first_n INN inn_2_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN22 inn_2_1 INN inn_2_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN23 inn_2_2 INN inn_2_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN24 inn_2_3 INN tail_first VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN31 first_n INN inn_3_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN32 inn_3_1 INN inn_3_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN33 inn_3_2 INN inn_3_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN34 inn_3_3 INN tail_first VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN41 first_n INN inn_4_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN42 inn_4_1 INN inn_4_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN43 inn_4_2 INN inn_4_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN44 inn_4_3 INN tail_first VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN51 first_n INN inn_5_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN52 inn_5_1 INN inn_5_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN53 inn_5_2 INN inn_5_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN54 inn_5_3 INN tail_first VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PREAMPLIFIER LOADS
* Two diodes and one cross-coupled device a side give a gain of about four, so that the
* second stage's offset counts little, while no side latches.
XMLP1 first_p first_p VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLP2 first_p first_p VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXP first_p first_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLN1 first_n first_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLN2 first_n first_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXN first_n first_p VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SECOND STAGE TAIL, SIX REFERENCE UNITS
XMU tail_second ref_drain VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6

* SECOND STAGE PAIR
XMSP1 second_p first_p tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP2 second_p first_p tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP3 second_p first_p tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP4 second_p first_p tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN1 second_n first_n tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN2 second_n first_n tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN3 second_n first_n tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN4 second_n first_n tail_second VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE LOAD
* One cross-coupled unit against two diodes doubles the gain and does not latch.
XMDP1 second_p second_p VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 second_p second_p VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP second_p second_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN1 second_n second_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN2 second_n second_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN second_n second_p VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HYSTERESIS
* A sink of about 3 nA pulls on first_p while COMP is high and on first_n while it is
* low, which moves the preamplifier's balance by half the window each way. The window is
* then set by a current ratio and the pair's gm, not by a latch's unit mismatch.
XMHP hyst_p tail_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSWP first_p COMP hyst_p VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHN hyst_n tail_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSWN first_n drive hyst_n VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT STAGE
* XMO copies a second stage diode unit against two reference units in XMR, so that drive
* switches where the second stage balances.
XMO drive second_p VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMR drive ref_drain VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMNI COMP drive VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI COMP drive VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN HOLD
* A ratioed inverter on VBN. In power-down VBN sits at VSS and the long PMOS take sleep
* high, which pulls the diode stack down, so the reference stops at once instead of
* decaying over tens of microseconds with the stack. While the bias runs XMWN, at about
* two VBN units, holds sleep low against the PMOS, which it must overcome at enable while
* the stack is still held low. The keeper's gate then sits at VDD, so that it neither
* moves a threshold nor couples a decision into a bias line; VBN carries gates only.
XMWN sleep VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWP1 sleep_1 gate_stack VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMWP2 sleep_2 gate_stack sleep_1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMWP3 sleep_3 gate_stack sleep_2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMWP4 sleep gate_stack sleep_3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD gate_stack sleep VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP awake sleep VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN awake sleep VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK drive awake VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE ESTIMATES
CW1 first_p VSS 3f
CW2 first_n VSS 3f
CW3 second_p VSS 3f
CW4 second_n VSS 3f
CW5 drive VSS 2f
CW6 COMP VSS 2f
CW7 gate_stack VSS 2f
CW8 ref_drain VSS 2f
CW9 tail_gate VSS 2f
CW10 tail_first VSS 3f

.ends lesvane_comparator
