Chain model
===========

``model/lesvane_chain.sv`` is a real-number SystemVerilog model of the whole
macro for chip simulations and for the statistics that transistor runs can't
afford. It instantiates the qualifier's own RTL (``rtl/lesvane_qualifier.sv``),
so only the analog blocks are modelled. Its ports are those of the macro, with
the RF input given as the burst power at the 50 ohm port and OUT brought out as
a ``real``.

========== ===== ===========================================================
Port       Dir   Description
========== ===== ===========================================================
clk        in    1 MHz clock
en         in    enable; low powers the chain down and resets the qualifier
rf_dbm     in    carrier power at the 50 ohm port in dBm, -200 for none
out        out   OTA output in volts
comp       out   comparator output
bias_ok    out   high once the bias has started
ota_rst    out   amplifier reset from the qualifier
ota_fast   out   fast high-pass phase from the qualifier
wake       out   WAKE
========== ===== ===========================================================

Parameters come from a file of ``name value`` lines, named by the parameter
``PARAM_FILE`` or by the plusarg ``+lesvane_params=FILE``. Without one the model
keeps its typical defaults. ``NOISE`` switches on the noise source and ``SEED``
seeds it. ``STEP_NS`` sets the analog update interval (100 ns by default).

Equations
---------

The analog part is updated once a step:

- front end: the differential gate swing is v = Gfe sqrt(8 R P), with R = 50 ohm;
- detector: vd = Kd v^2 / (1 + (v / v_knee)^2), settling with tau_det;
- amplifier: OUT = VREF + offset - A HP(LP(vd + noise)), with first-order
  high-pass (f_hp, or f_hp_fast while OTA_FAST is high) and low-pass (f_lp)
  sections, clipped to the output range, and held at rest while OTA_RST is high
  or BIAS_OK is low;
- comparator: COMP rises when OUT has fallen from rest by the threshold, falls
  when it is back within threshold less the hysteresis, and follows after
  comp_delay;
- bias: BIAS_OK rises t_bias_ok after EN and falls with it.

Noise is added at the amplifier's input as white noise (noise_white, V^2/Hz)
plus flicker noise (noise_kf/f). The flicker part is white noise through five
bilinear pole-zero sections, poles a decade apart from 10 Hz and zeros half a
decade above, which follow 1/f within about 0.3 dB between 30 Hz and 100 kHz.
The generator is uniform, and the amplifier's band makes the sum Gaussian.

Parameters and the runs that give them
--------------------------------------

``model/characterise.py`` runs ``model/block_runs.spice`` through the corner's
own model header and netlist (the schematic blocks with the detector core
extracted), and turns its figures into the parameter file. Every block in that
deck is one instance, so all figures belong to one mismatch draw.

============= ===================================================================
Parameter     Block run
============= ===================================================================
gfe           ``.ac`` at 433.92 MHz of the front end loaded by a detector
kd, v_knee    transient with the gates driven at 20 mV and 100 mV peak (21.696 MHz)
tau_det       the same transient, 63% of the first level
gain, f_hp,   ``.ac`` of the released amplifier, OUT against VS_SIG - VS_REF, in
f_lp,         the slow and the fast mode
f_hp_fast
vref,         ``.op`` of the released chain
out_offset
threshold,    transient ramp of the comparator's reference at 0.5 mV/us, up and
hysteresis    back down
comp_delay    a step of the reference 5 mV past the threshold
noise_white,  ``.noise`` at OUT from 100 Hz to 100 kHz, divided by the model's
noise_kf      own band and fitted with white + kf/f
t_bias_ok     not from these runs: 14.2 us, the bias block's own start-up at tt
============= ===================================================================

The gates are driven at a twentieth of the carrier to save steps. At tt the
response at 21.696 MHz with 1.84 ns steps was 0.1% below a drive at
433.92 MHz with 46 ps steps, at a thirtieth of the CPU time (plain ``ngspice -b``
of the detector with its bias, schematic blocks, extracted core).

Figures from the model
----------------------

Three command benches of ``signoff/lesvane.toml`` use the model:

- ``threshold``: for each mismatch sample, the block runs with the sample's own
  mismatch and again with ``MC_MM_SWITCH=0``, each in one deck with one model
  load. ``tb/threshold_search.sv`` bisects the lowest burst power that wakes the
  model within 30 us, for both parameter files. shift_db is the difference.
- ``agreement``: the swing of OUT from rest 6 us after the start of a -56 dBm
  burst, from the model with the corner's parameters (``tb/baseband_probe.sv``)
  and from the transistor chain (``model/agreement_chain.spice``, the chain
  without the qualifier, reset and fast phase driven by the testbench,
  reltol 1e-5). error_pct is their difference in percent of the transistor
  figure.
- ``false_wake``: an estimate of false WAKEs a day, below.

False wakes
-----------

ngspice devices are silent in transient, so the false-wake rate is estimated
from the model with its noise switched on. ``tb/noise_record.sv`` runs four
copies of the model on the same seed. One writes 0.25 s of the swing of OUT at
every clock edge. The other three run with their comparator threshold lowered
to 2.5, 3.0 and 3.5 times the corner's ``.noise`` figure for 0.5 s, and count the
up-crossings of that threshold and the WAKEs that follow (each WAKE is followed
by a short disable, as the radio would do).

``model/false_wake.py`` takes the variance m0 and Rice's zero up-crossing rate
sqrt(m2/m0) from the record, with m2 from the first differences. The rate of
up-crossings of a level u is then that rate times exp(-u^2 / (2 m0)). It is
multiplied by the largest share of crossings that led to a WAKE at the lowered
levels, which bounds the share at the real threshold because excursions above a
higher level are shorter. The threshold is the corner's chain threshold lowered
by 3 times the corner's own offset sigma, which comes from 30 mismatch draws of
the chain without RF (``model/offset_spread.spice``, seeds 1 to 30).

The record's first-order low-pass makes m2 large, so Rice's rate overstates the
counted crossings (by about 1.6 at tt), on the safe side. The full hysteresis at
the lowered levels keeps the comparator high for longer than at the real
threshold, which also raises the share.

Failures met
------------

- **Comparator thresholds from a DC sweep.** signoff runs ngspice with
  ``ngbehavior=hsa``, and under it the sweep of the latched comparator needed
  gmin stepping at every point and had not finished after 10 minutes. The
  thresholds now come from a transient ramp of the reference at 0.5 mV/us. The
  ramp reads the threshold about 0.6 mV above one at 0.25 mV/us (22.2 against
  21.6 mV, tt sample 1), because the comparator decides in about 1.2 us.
- **Detector drive at a hundredth of the carrier.** At 4.34 MHz the source node
  follows each cycle and the response read 7% low. At 21.696 MHz it is within
  0.1% of the carrier.
- **Offset spread in one deck.** Thirty copies of the amplifier and comparator
  in one transient took over 10 minutes and 3 GB before it was stopped. Thirty
  decks of one die each take about 4 s apiece.
- **Transistor reference at reltol 1e-4.** Two microseconds into the burst the
  chain's OUT read 8.40 mV against 9.12 mV at reltol 1e-5 (tt, plain
  ``ngspice -b`` under signoff's ngspice settings). ``agreement`` runs at 1e-5,
  where chgtol 1e-12 cut the CPU time from 393 s to 244 s with OUT within
  0.05%.
- **A planted fault too close to its limit.** The first fault for the model was
  the low-threshold implant left off the detector islands. Its five times
  higher flicker noise gave 2.65 mV at OUT and 1.05 false WAKEs a day at tt,
  and 0.03 a day at ff, where the threshold is higher. A fault that is caught
  by 5% at one corner proves little, so the planted fault is now the comparator
  instanced with six units on its eight-unit side, which drops the chain
  threshold to 9.1 mV and gives about 10^5 false WAKEs a day at ss.
