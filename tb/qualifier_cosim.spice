* Qualifier RTL in Icarus through d_cosim, with kit inverters on both sides of the bridges

* TRUNCATION TOLERANCE
* Any A device makes ngspice cut trtol from 7 to 1 for the whole circuit. At 1 the
* chain stops with a time step too small soon after a bare EN edge, bridges or not,
* so the default of 7 is kept.
.option xtrtol=7

.subckt qualifier_cosim VDD VSS CLK EN BIAS_OK COMP OTA_RST OTA_FAST WAKE

* INPUTS
* Two inverters on EN, BIAS_OK and COMP, so that below the bridge threshold during a
* supply ramp they read low and the qualifier stays in reset, as the cells would.
* CLK goes to the bridge directly. Behind two inverters every clock edge left their
* outputs ringing under the trapezoidal rule, which held the step near 0.7 ns between
* edges and made runs from a bare EN edge stop. The clock needs no ramp rule, because
* the qualifier is held in reset and its clock gate closed while EN or BIAS_OK reads low.
XIEN1 EN VSS VSS VDD VDD EN_N sky130_fd_sc_hd__inv_1
XIEN2 EN_N VSS VSS VDD VDD EN_B sky130_fd_sc_hd__inv_1
XIOK1 BIAS_OK VSS VSS VDD VDD BIAS_OK_N sky130_fd_sc_hd__inv_1
XIOK2 BIAS_OK_N VSS VSS VDD VDD BIAS_OK_B sky130_fd_sc_hd__inv_1
XICMP1 COMP VSS VSS VDD VDD COMP_N sky130_fd_sc_hd__inv_1
XICMP2 COMP_N VSS VSS VDD VDD COMP_B sky130_fd_sc_hd__inv_1
AIN [CLK EN_B BIAS_OK_B COMP_B] [D_CLK D_EN D_BIAS_OK D_COMP] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* LOGIC
AQUAL [D_CLK D_EN D_BIAS_OK D_COMP] [D_OTA_RST_N D_OTA_FAST_N D_WAKE] qualifier
.model qualifier d_cosim simulation="ivlng" sim_args=["$ROOT/build/qualifier/qualifier_cosim.vvp"] delay=10p

* OUTPUTS
* The digital outputs read 0 until their first evaluation at time zero, and
* the wrapper codes 0 as the reset state on every output: OTA_RST and OTA_FAST
* high through one inverter, WAKE low through two.
* Each bridge swings to the corner's supply and drives its inverter through 1 kohm,
* about a cell's output resistance. Driven straight from the ideal bridge source,
* the gate current alternated in sign at every step and stopped runs on the
* bridge's branch.
AOUT [D_OTA_RST_N D_OTA_FAST_N D_WAKE] [OTA_RST_D OTA_FAST_D WAKE_D] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
ROTA_RST OTA_RST_D OTA_RST_N 1k
ROTA_FAST OTA_FAST_D OTA_FAST_N 1k
RWAKE WAKE_D WAKE_A 1k
XORST OTA_RST_N VSS VSS VDD VDD OTA_RST sky130_fd_sc_hd__inv_1
XOFST OTA_FAST_N VSS VSS VDD VDD OTA_FAST sky130_fd_sc_hd__inv_1
XOWAKE1 WAKE_A VSS VSS VDD VDD WAKE_N sky130_fd_sc_hd__inv_1
XOWAKE2 WAKE_N VSS VSS VDD VDD WAKE sky130_fd_sc_hd__inv_1
.ends
