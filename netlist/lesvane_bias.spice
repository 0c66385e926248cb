.subckt lesvane_bias VDD VSS EN VG VREF VBN_DET VBP VBN BIAS_OK

* ENABLE
XMENP en_b EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN en_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BETA MULTIPLIER
* MN1 and MP1 are the VBN and VBP reference units themselves. MN2 is four separate units
* over R1 (about 230 kohm), which sets 250 nA in each branch at tt_025C_1v80.
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2A VBP VBN degen VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B VBP VBN degen VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2C VBP VBN degen VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2D VBP VBN degen VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 degen VSS VSS sky130_fd_pr__res_high_po_0p35 l=236
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE VOLTAGE
* VREF has its own branch, one Vgs plus the drop on R2, and stays out of the loop. While
* the OTA is in reset, VREF is tied through Cin to the detector's dummy source, whose
* tail can pull 1.5 uA out of it, and on the MN1 branch that collapsed the multiplier.
XMP4 VREF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2 VREF vref_foot VSS sky130_fd_pr__res_high_po_0p35 l=450
XMN3 vref_foot vref_foot VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* VREF CLAMP
* A follower from VG catches VREF about one threshold below VG when the OTA's input
* coupling drags it down at enable, so VREF recovers within microseconds. At rest it is
* off and moves VREF by about 20 uV.
XMVC VDD VG VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP
* The latch powers up and resets with start high, which pulls VBP down through MSK. Once
* VBN is up MSB flips the latch, and start-up then draws no current.
XMSR start EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSA start start_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSB start VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSIP start_b start VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSIN start_b start VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCSA start VDD sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCSB start_b VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XMSK VBP start kick VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSE kick EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DETECTOR GATE REPLICA
* One detector finger at the detector's 250 nA a finger, its bulk on its source, over a
* diode-connected tail unit of the detector (W=5 L=20), which is the VBN_DET line. Each
* tail unit then carries the finger's own current, and VG follows the detector's Vgs
* plus its tail's headroom over corners.
XMP3 VG VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGR VG VG VBN_DET VBN_DET sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMGD VBN_DET VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCVG VG VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* POWER-DOWN
XMDN VBN en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDD VBN_DET en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP VBP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDQ ok_sense en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VG would otherwise decay over milliseconds through the replica, and the detector pairs,
* whose sources the OTA holds at VSS in power-down, would draw tens of nA meanwhile.
XMDG VG en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS_OK SOURCE
* About an eighth of the VBN_DET current, which flows only once VG has charged, through a
* cascode on VREF, which passes it only once VREF is near its working level. Two W=2 L=20
* in series copy the W=5 L=20 tail unit; a narrower device loses most of its current to
* the narrow-width effect, and then BIAS_OK never rose.
XMOC1 ok_foot VBN_DET ok_stack VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOC2 ok_stack VBN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOR ok_mirror VREF ok_foot VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOD ok_mirror ok_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS_OK COMPARATOR
* The pull-up is a tail replica and an lvt input replica at ten times the OTA's input
* current density, so it delivers its current only once VDD - VREF covers the OTA's input
* stage with some margin. The sink is a unit on VBN over 3.6 Mohm. Its current grows far
* more slowly than the reference, so the comparison has a fixed point and does not hold
* at any current.
XMOT ok_tail ok_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOI ok_sense VREF ok_tail ok_tail sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOS ok_sense VBN ok_degen VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XROS ok_degen VSS VSS sky130_fd_pr__res_high_po_0p35 l=3700
XMOH ok_sense start VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HYSTERESIS
* Once BIAS_OK is high a small device on VBP joins the pull-up and takes the node to VDD,
* so a dip of the lines cannot toggle BIAS_OK. It is kept small to keep its switching
* charge off VBP.
XMOP ok_hold VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOW ok_sense ok_b ok_hold VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOKINV ok_sense VSS VSS VDD VDD ok_b sky130_fd_sc_hd__inv_1
XOKBUF ok_b VSS VSS VDD VDD BIAS_OK sky130_fd_sc_hd__inv_1

* WIRE ESTIMATES
CW1 VBN VSS 5f
CW2 VBP VSS 5f
CW3 VBN_DET VSS 5f
CW4 ok_sense VSS 2f
CW5 VREF VSS 5f

.ends lesvane_bias
