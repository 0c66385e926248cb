Design notes
============

Lesvane is built as four analog leaf blocks and one logic block. The block notes
hold the sizes, the reasons for them and each block's own figures:

- ``doc/blocks/detector.rst`` (detector and the off-core front end)
- ``doc/blocks/ota.rst``
- ``doc/blocks/comparator.rst``
- ``doc/blocks/bias.rst``

These notes keep what concerns the chain as a whole: the measured device
figures that the budget assumed, the simulator settings that the figures depend
on, and each design failure met, with its cause and fix. Every figure here is
from the schematic with estimated wire loads; nothing is extracted yet.

Measured device figures
-----------------------

- The slope factor of the detector's unit finger (nfet_01v8 W=5 L=0.25, bulk on
  source, 250 nA, tt 25 C) is 1.61 from the subthreshold slope and 1.67 from the
  curvature of the current, which is what sets the response. The budget assumed
  1.4. Deck: ``bench/block/detector_unit_dc.spice``.
- With the front end of ``bench/front_end.spice`` the gates see 17.4 mV
  differential peak at -56 dBm, against 20.4 mV for a lossless match, so the
  balun and match lose 1.4 dB. VS_SIG - VS_REF is 0.428 mV at tt, 0.492 mV at
  ss and 0.359 mV at ff (``bench/block/detector_response.spice``, each VS node
  loaded by 5 pF, maximum step 50 ps).

Time step against a 50 ps run
-----------------------------

The detector's output at -56 dBm was compared once between runs with a maximum
step of 25 ps and 50 ps and runs left to ngspice's truncation-error control
(``bench/block/detector_response.spice``, tt):

============================================ ============ ===================
Setting                                      Response mV  Against 25 ps run
============================================ ============ ===================
maximum step 25 ps                           0.4288       reference
maximum step 50 ps                           0.4283       -0.1%
truncation-error control, reltol 1e-4        0.4133       -3.5%
truncation-error control, reltol 1e-3        0.0845       -80%
============================================ ============ ===================

The RF testbenches leave the step to the truncation-error control with
reltol = 1e-4, which reads the response 3.5% low (0.3 dB), on the safe side. A
50 ps maximum step over a whole testbench run of 130 us would cost 2.6 million
steps. With ngspice's default reltol of 1e-3 the response reads a fifth of its
value, so reltol = 1e-4 is set for every testbench.

Simulator settings
------------------

- ``gmin = 1e-14`` and ``rshunt = 1e14``. ngspice puts gmin across every junction. At its default of
  1e-12 S this sends picoamps into the 3 Gohm pseudo-resistor nodes of the OTA,
  where the real junctions carry femtoamps, and the OTA's output offset sigma
  read 5.3 mV over 30 samples. At 1e-14 it reads 0.65 mV, and 1e-15 gives
  0.68 mV. At 1e-15 the operating point of the powered-down chain did not
  converge, so 1e-14 is used. With XSPICE elements in the circuit, the EN edge
  then stopped the transient with a time step too small on VDD; 10 fA/V from
  every node to ground (``rshunt = 1e14``) cured it, and puts about 20 uV on
  the pseudo-resistor nodes, equally on both sides.
- Testbenches with no RF input use ``front_end_silent``, the front end's
  low-frequency equivalent: each shunt inductor is kept as its series
  resistance, so the gates still take their DC from VG through the match, but
  the 433.92 MHz tank is left out. With the tank in place, every start-up edge
  of the bias rings it at a few millivolts, and ngspice then takes 0.1 ns steps
  for as long as VG moves (a 2 us run of the chain took 40 s; without the tank,
  2.4 s).
- The qualifier runs in Icarus through d_cosim with a 1 ns time precision.
  The ngspice shim reports any step back in time longer than one tick, and the
  analog solver backs up by a few picoseconds after a rejected step; at 1 ps
  precision 11 of 30 idle runs stopped on that report. The clock gate is then
  ``tb/dlclkp_model.sv``, a behavioural model of the kit cell at the same
  precision, because the kit's Verilog forces a 1 ps precision. The current
  testbench uses the synthesised netlist with the kit's own cell.
- The bridges hold every digital output at 0 until its first evaluation, so
  the cosimulation wrapper codes 0 as the reset state of each output
  (OTA_RST and OTA_FAST through one kit inverter, WAKE through two). Coded the
  other way, WAKE read high at time zero.

Noise
-----

``bench/noise.spice`` estimates the output noise of the released chain from
``.noise``, 0.1 to 100 kHz, at 3.1 mV rms at tt (``signoff sim
signoff/lesvane.toml noise --corner tt_025C_1v80``, schematic). The block decks
put about 2.7 mV of it on the detector (``bench/block/detector_noise.spice``)
and 1.0 mV on the OTA (``bench/block/ota_noise.spice``). The plan's budget is
1.5 mV. This is open and listed in
``signoff/pending``: the detector's tails are the likely main source, which has
not been confirmed.

The charge sampled on the OTA's inputs when OTA_RST opens is not seen by any
testbench, because ngspice devices are silent in transient. By hand: each input
keeps sqrt(kT Cin) = 0.14 fC rms on Cin = 5.3 pF, 2.8 mV at OUT through one
53 fF unit of Cf, 4.0 mV rms for the two sides together. OTA_FAST holds both
pseudo-resistors at a time constant of 8.4 us for 25 clock cycles after
release, which leaves 4.0 mV x exp(-25/8.4) = 0.2 mV. The pseudo-resistors'
own noise in the fast phase leaves about sqrt(2 kT/Cf) = 0.4 mV rms when they
return to 1 kHz. Together about 0.45 mV rms remain at the start of the slow
phase, against a threshold of 20 mV.

Design failures
---------------

Each entry gives the failure, its cause and the fix. The block notes list the
failures met inside a single block.

- **Detector response short of 0.39 mV.** With L = 0.5 the pair gave
  0.389 mV, because n is 1.67 rather than 1.4. L = 0.25 lowers n and the gate
  capacitance and gives 0.428 mV.
- **OTA offset of 5.3 mV sigma.** A simulator artefact of the default gmin, as
  above; fixed by the setting.
- **OTA low-pass corner at 18.4 kHz in the chain.** The OTA was sized for 20 fF
  of comparator load, and the comparator's input is 174 fF. The OTA's load
  capacitor went from 1.47 to 1.30 pF, and ``ota_loop`` now loads OUT with the
  comparator itself; the corner reads 20.3 kHz at tt.
- **BIAS_OK high at 0.95 V on a 1 ms supply ramp.** Its sense node compared two
  currents that both followed the reference, so the comparison held at any
  current. The pull-up now mirrors a copy of MN1 through the OTA's input-branch
  replica, and the pull-down is a copy of one MN2 unit with its share of R1, so
  the node rises only once VBN carries more than about half the design current
  and VDD gives the replica its headroom.
- **Early release and a false WAKE in 4 of 30 idle samples at tt.** VREF sat
  on the multiplier's MN1 branch. In reset VREF is tied through Cin to the
  dummy pair's source, and when the detector's tails came up they pulled
  VS_REF and VREF down and starved MN1 to about 1 nA until about 70 us. BIAS_OK
  had risen in the overshoot after the kick and could not be pulled back at
  that current, so the OTA was released before the bias was up, railed when the
  bias moved and never recovered. VREF now has its own branch with a clamp, and
  BIAS_OK takes its pull-up from the VBN_DET current through a cascode on VREF,
  checks the OTA's headroom through a replica of its input branch, compares
  against a degenerated sink that grows more slowly than the reference, and
  latches with a little hysteresis (``doc/blocks/bias.rst``). The idle
  testbench then gave no WAKE in 30 of 30 samples at tt.
- **startup read the bias as late.** The probe current carried spikes of about
  10% at every clock edge, so the last sample more than 5% away came at 123 us
  at tt. The probe current now passes a 0.5 us first-order filter in the
  testbench, and the figure reads 15.5 us.
- **RF testbenches too slow to run.** The front end's tank rang after every
  start-up edge, as above, and the testbenches without RF now use the silent
  front end. Within the burst the truncation-error control takes about 45 ps
  steps, and one microsecond of burst costs about 45 s of one core, so the
  -56 and -50 dBm testbenches stop when WAKE rises and the RF testbenches get
  60 minutes each.
- **ngspice stopped after a bare EN edge.** With VDD already up, a bare EN
  edge stopped the transient with a time step too small: 34 ns after the edge
  on VDD in the RF testbenches at ff_085C_1v98, and in ``startup`` at ss, 85 C,
  1.62 V, which at this commit stopped 3.0 us into the run, before its own EN
  edge, on the bias probe. Any XSPICE element makes ngspice lower trtol from 7
  to 1 for the whole circuit (the log reads "Reducing trtol to 1 for xspice 'A'
  devices"), and at 1 the truncation-error test cut the step until the run
  stopped. With the qualifier replaced by fixed levels and ``trtol=1`` set,
  ``startup`` still stopped at 3.0 us and the ff testbench 34 ns after the
  edge, and at 7 both ran. At trtol 1, a bridge level of VDD, thresholds of
  0.7 and 1.1 V, 1 ns bridge edges and 1 kohm in series each left a stop. The
  qualifier's wrapper (``tb/qualifier_cosim.spice``) now sets ``xtrtol=7``,
  which keeps the default. ``startup`` then runs at ss_085C_1v62 (bias
  25.2 us, OTA 76.0 us, ``signoff sim signoff/lesvane_crossed.toml startup
  --corner ss_085C_1v62``, schematic) and reads as before at the three locked
  corners.
- **RF step control changed with trtol.** The RF testbenches had run at
  trtol 1 until the fix above. Without its 50 ps limit,
  ``bench/block/detector_response.spice`` gives 0.4133 mV at trtol 7, 0.4253 mV
  at 3 and 0.4283 mV at 1, against 0.4288 mV at 25 ps (tt). In the chain,
  ``wake_m56`` at tt now reads a baseband of 31.96 mV and WAKE at 18.0 us,
  against 35.5 mV and 16.0 us at trtol 1 (``signoff sim signoff/lesvane.toml
  wake_m56 --corner tt_025C_1v80``, schematic). At ``xtrtol=3`` it reads
  34.47 mV and 17.0 us, but ``startup`` at ss, 85 C, 1.62 V stalled, so 7 is
  kept and the RF figures read about 10% low. This is open.
- **Bare EN edge at ff still fragile.** With trtol at 7, the RF testbench at
  ff_085C_1v98 still stopped or stalled at 5 of 6 EN times tried, mostly
  0.62 us after the edge, on a bridge branch or the clock source. Two parts of
  the wrapper were stiff under the trapezoidal rule. The clock's two input
  inverters rang after every clock edge, which held the step near 0.7 ns
  between edges (1418 steps from 1 to 4.9 us, against 274 without them), and
  the ideal bridge sources drove the output inverters' gates directly, whose
  current alternated in sign at every step. CLK now enters its bridge
  directly, and each output bridge swings to the corner's supply through
  1 kohm. Of ten EN times from 5 to
  7.7 us (``wake_m56`` with ``supply_start=1``, a 5 ns EN edge and a 12 us
  run, ff_085C_1v98), nine now run past the edge. The tenth (EN at 5.4 us)
  still stalls 0.62 us after it, as three of ten do with the qualifier removed
  altogether. At that instant the OTA's folding node slews while VS_SIG and the
  OTA's inputs stand up to 0.5 V above VDD, so the rest is the chain's own and
  open. The RF testbenches keep raising EN with the supply. From a bare EN edge
  at tt, with the -56 dBm burst 150 us after the edge, WAKE comes 18.0 us
  after the burst starts and the baseband is 32.0 mV (``signoff sim
  signoff/lesvane.toml wake_en --corner tt_025C_1v80``, schematic).
- **d_cosim stopped on a time reversal.** As above; fixed by the 1 ns
  precision.
- **The wake testbenches misread WAKE at ff.** The run stopped when WAKE passed
  0.9 V, but the delay was read where WAKE passes half the supply, 0.99 V at
  ff_085C_1v98, which it had not reached, and a missing WAKE was caught only
  above one second, so the figure read 999880 us. The run now stops at 1.45 V,
  and a WAKE that never comes reads the 35 us window. The two rows at ff were
  run again alone (``signoff sim signoff/lesvane.toml wake_m56 --corner
  ff_085C_1v98``, and the same for wake_m50): 19.0 us and 12.0 us.
