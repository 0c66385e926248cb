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

Four command benches of ``signoff/lesvane.toml`` use the model:

- ``threshold``: for each mismatch sample, the block runs with the sample's own
  mismatch and again with ``MC_MM_SWITCH=0``, each in one deck with one model
  load. ``tb/threshold_search.sv`` bisects the lowest burst power that wakes the
  model within 30 us, for both parameter files. shift_db is the difference.
- ``wake_threshold``: the same search on the mismatch-free die alone, at every
  corner (below).
- ``agreement``: the swing of OUT at -56 dBm, model against transistors, at the
  band-pass peak and 6 us into the burst (below).
- ``false_wake``: an estimate of false WAKEs a day, below.

Agreement with the transistors
------------------------------

The specification compares the model's baseband amplitude at -56 dBm with the
transistors' at tt. ``agreement`` reads the swing of OUT from its rest (mean
from 149 to 149.5 us) in two records of the same burst, which starts at 150 us:

- the model with the corner's parameters, 35 us of burst
  (``tb/baseband_probe.sv``, OUT every 20 ns);
- the transistor chain (``model/agreement_chain.spice``, the chain without the
  qualifier, reset and fast phase driven by the testbench), OUT linearised to
  the same 20 ns grid.

Both records are read by the same code in ``model/characterise.py``, as means
over 0.5 us:

- the band-pass peak, the largest mean in the burst, and its time;
- the swing 5.75 to 6.25 us into the burst.

The bench prints:

==================================== =========================================================
Figure                               Meaning
==================================== =========================================================
error_pct                            the row's figure, the larger of the two errors below
error_peak_pct, error_6us_pct        model less transistors, in percent of the transistors
model_peak_mv, transistor_peak_mv    band-pass peak of the swing
model_peak_us, transistor_peak_us    time of that peak after burst start
model_6us_mv, transistor_6us_mv      swing 5.75 to 6.25 us into the burst
expected_peak_us                     peak time from the amplifier's ``.ac`` corners
transistor_cpu_s                     ngspice's analysis time of the transistor chain
==================================== =========================================================

The peak is the amplitude that the specification names. At 6 us OUT has
reached only 0.54 of the band-pass step, and the low-pass pole sets that
reading (in the model at tt a 10% lower pole moves it by 6.8% and the peak
by 1.1%), so a model
with the wrong gain and high-pass corner can pass there. The 6 us reading is
kept because the threshold search depends on how fast OUT rises.

The transistor run is the cost. It stops 4 us after the peak time that the
amplifier's own ``.ac`` corners give for a first-order band-pass,
ln(f_lp/f_hp) / (2 pi (f_lp - f_hp)), which is 24.1 us at tt (28.1 us of
burst). These are block figures, never model parameters, so a slip in the
model can't shorten the run. The peak is flat, so a largest mean in the last
0.5 us of the record is taken only where the swing rose by less than 1% over
the last 2 us, and the run fails otherwise.

Results at tt (``signoff sim signoff/lesvane.toml agreement --corner
tt_025C_1v80 --samples 0``, schematic blocks, extracted detector core):

=================== ============ ============ =========
Figure              Model        Transistors  Error
=================== ============ ============ =========
peak swing          39.63 mV     41.54 mV     -4.6%
time of the peak    24.2 us      27.9 us
swing at 6 us       24.79 mV     22.93 mV     +8.1%
error_pct                                     8.1%
=================== ============ ============ =========

The transistors' peak time is the end of their record (28.1 us of burst),
where the swing rose 0.4% over the last 2 us. A run to 32 us of burst at
reltol 1e-5 puts it at 30.4 us, 0.15% above the swing at 28.1 us.

The model reads 8% high at 6 us and 5% low at the peak, which it reaches
6 us early. The model's two corners come from the small-signal ``.ac``
of the released amplifier. A least-squares fit of a first-order band-pass
step to the transistor record (0 to 32 us, reltol 1e-5) gives a step of
49.1 mV, f_hp 890 Hz and f_lp 17.6 kHz, against 45.8 mV, 947 Hz and 21.6 kHz
in the model. The fit leaves 0.22 mV rms, so the transistors' rise is not
exactly first order. Early in the burst the model leads by far more than at
6 us (5.41 against 4.03 mV at 1 us, 18.67 against 16.78 mV at 4 us), and the
two cross near 16 us.

One run at reltol 1e-4 also saved VS_SIG, VS_REF and VREF. The detector's
step (VS_SIG - VS_REF) is within 1.3% of its value from 0.5 to 31 us into the
burst, so the difference lies after the detector. VREF, which the comparator
shares with the amplifier, falls by up to 0.18 mV in the first 3 us and by
2.0 mV (mean over 0.5 us) near 8 us, after OUT has passed the comparator's
21.5 mV threshold. The cause of the slower rise is not known yet.

The RF carrier sets the step through the whole burst, and the 150 us before
it cost under 2 s, so the CPU time grows with the length of the burst. Each
setting below was run once by ``ngspice -b`` at tt, on a copy of the deck
that ``signoff sim`` writes with its options changed and ``rusage all`` at the
end. Other simulations shared the machine:

==================================== ======== =========== ====== ======== ======== ================
Setting                              Burst    Iterations  CPU    Peak     At 6 us  Against reltol
                                     us                   s      mV       mV       1e-5, peak, 6 us
==================================== ======== =========== ====== ======== ======== ================
reltol 1e-5, chgtol 1e-12            32       1 685 208   1054   41.87    23.19    reference
reltol 1e-4, chgtol 1e-12            32       884 697     548    39.57    21.87    -5.5%, -5.7%
reltol 5e-5, chgtol 1e-12            28.1     954 443     718    41.11    22.70    -1.8%, -2.1%
reltol 3e-5, chgtol 1e-12 (kept)     28.1     1 084 133   688    41.54    22.93    -0.8%, -1.1%
reltol 1e-5, chgtol 1e-12, trtol 20  28.1     1 105 242   729    41.63    23.04    -0.6%, -0.6%
==================================== ======== =========== ====== ======== ======== ================

The peak column reads every run at 28.1 us of burst, as the bench does.
Iterations do not depend on the load of the machine, and the seconds do. The
kept setting takes 38 600 iterations a microsecond of burst against 52 700 at
reltol 1e-5. reltol 5e-5 saves another 12% but reads 2% low.

The bench keeps reltol 3e-5 with chgtol 1e-12, which reads within 1.1% of
reltol 1e-5 at both readings. One agreement run at tt took 776 s and 848 s
of ngspice analysis (``rusage time``, printed as transistor_cpu_s) in two
``signoff sim`` runs with the same results, 13 to 14 core-minutes on a shared
machine. The block runs add about 10 s and the model under a second. The
earlier bench, which read 6 us only, took 234 s. The planted fault below
reruns the same bench, so the row and its fault together cost about 27
core-minutes a whole run, against 4 before.

Wake threshold
--------------

``wake_threshold`` (``python3 model/characterise.py wake_threshold``) runs the
block runs once with ``MC_MM_SWITCH=0`` and the threshold search on their
parameters. It prints threshold_dbm, the lowest burst that wakes the model
within 30 us, and margin_db, the input margin at -56 dBm
(-56 dBm less the threshold). Baseband is proportional to input power, so
margin_db is also 10 log10 of the baseband ratio. The row ``wake_threshold``
asks for at most -58.0 dBm, 2 dB of input margin, at tt, ss and ff in
``signoff/lesvane.toml`` and at ss_085C_1v62 in ``signoff/lesvane_crossed.toml``.

signoff runs a row without ``samples`` once at each of its corners, on the
nominal die, and a row with ``samples = 30`` on 30 mismatch draws. The
``threshold`` bench makes two block runs a run (sample and twin), which are the
same deck on the nominal die, so the row has a bench of its own that makes one.
Each run takes about 10 s of ngspice analysis and under a second of Icarus.

Figures from the model (``signoff sim CONFIG wake_threshold --corner CORNER
--samples 0``, schematic blocks, extracted detector core):

============== ================ ============ ========== ========================
Corner         Chain threshold  Threshold    margin_db  Row, at most -58.0 dBm
============== ================ ============ ========== ========================
tt_025C_1v80   21.55 mV         -58.60 dBm   2.60 dB    met
ss_n20C_1v62   18.69 mV         -59.70 dBm   3.70 dB    met
ff_085C_1v98   25.17 mV         -57.12 dBm   1.12 dB    missed
ss_085C_1v62   24.96 mV         -57.05 dBm   1.05 dB    missed
============== ================ ============ ========== ========================

CONFIG is ``signoff/lesvane.toml`` for the first three and
``signoff/lesvane_crossed.toml`` for ss_085C_1v62. Both misses stand in
``signoff/pending`` until the comparator's threshold stops following absolute
temperature.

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

Planted fault
-------------

``tests/faults/model_hp_from_fast.patch`` (fault ``model_hp_from_fast``, which
must fail ``spec:model_agreement``) takes the model's slow-mode high-pass
corner from the amplifier's fast-phase run, a slip between two block figures
of the same deck (f_hp_fast_hz in place of f_hp_hz). At tt the model then
high-passes at 11.3 kHz in place of 947 Hz:

=================== ============ ============ =========
Figure              Model        Transistors  Error
=================== ============ ============ =========
peak swing          22.36 mV     41.54 mV     -46.2%
time of the peak    10.1 us      27.9 us
swing at 6 us       19.98 mV     22.93 mV     -12.9%
error_pct                                     46.2%
=================== ============ ============ =========

These figures come from ``signoff sim signoff/lesvane.toml agreement --corner
tt_025C_1v80 --samples 0`` in a copy of the project with the patch applied
(model, against the same transistor run as above). The row misses its 15% by
31 points.

The same slip passes a reading at 6 us alone, where the model falls by 19% and
lands 12.9% below the transistors. A fault reruns its row's bench, so it costs
one agreement run (777 s of ngspice analysis in the run above).

A fault that only halves the high-pass corner can't fail the row at either
reading with the present blocks. It moves the model's peak from 39.6 to
42.0 mV and to 28.9 us, within 0.3% of the transistors, and its 6 us reading
by 1% (``tb/baseband_probe.sv`` on the tt parameters with f_hp halved).

Failures met
------------

- **A planted comparator the block runs could not read.** The comparator fault was
  first a slip that drew the five-unit side with four units (4/4). Its rising
  threshold fell to about 3 mV at tt and its falling threshold below zero at ss and
  ff, where the comparator ramp of ``model/block_runs.spice`` (0 to 36 mV and back to
  0) never crossed it, so ``false_wake`` printed no figure and signoff counted no
  catch (fresh-clone ``.ci/run`` of cd03999). A ramp from 15 mV below VREF was tried:
  at ss_n20C_1v62 the operating point of the healthy chain then failed to converge and
  its threshold was lost too, so the ramp stays as it was. The fault is now two INP
  units drawn as stacks of three devices, a chain threshold of about 9 mV, which
  ``false_wake`` reads as 1.4e7, 7.3e5 and 1.0e8 false WAKEs a day at tt, ss and ff
  (``signoff sim signoff/lesvane.toml false_wake --corner C --samples 0`` on a patched
  copy, model). A comparator whose falling threshold lies below zero is still outside
  what the block runs can characterise.
- **More WAKEs than crossings.** With the comparator that keeps its threshold flat,
  ``false_wake`` at ff_085C_1v98 stopped with "impossible counts": at the highest
  lowered level (5.17 mV) the noise record counted 65 crossings and 67 WAKEs. The
  comparator's 4.4 mV of hysteresis is near the lowered levels, so COMP could stay
  high through the short disable that re-arms the counting chain, and the WAKE that
  followed had no crossing of its own. ``tb/noise_record.sv`` now counts a WAKE only
  after a counted crossing, once. The rerun read a survival share of 0.94 and
  1.2e-19 false WAKEs a day at the 3-sigma-low threshold (``signoff sim
  signoff/lesvane.toml false_wake --corner ff_085C_1v98 --samples 0``, model).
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
  ``ngspice -b`` under signoff's ngspice settings), and 5.5% low at the
  band-pass peak. chgtol 1e-12 cut the CPU time of the 6 us run at reltol 1e-5
  from 393 s to 244 s with OUT within 0.05%. The peak runs at reltol 3e-5.
- **Transistor peak past the expected time.** The peak reading first asked
  for the largest mean to lie inside the record. Runs to 32 us of burst show
  the transistors' peak near 30 us, 6 us after the time that the ``.ac``
  corners give, so a run that stops at 28.1 us ends on a rising swing and
  that rule fails. A longer run costs about 24 s of CPU a microsecond. The
  band-pass peak is flat (the swing rises 0.4% over the last 2 us of the
  28.1 us record, which lies 0.15% below the peak of the 32 us run), so a
  largest mean at the end of the record is now taken where the swing rose by
  less than 1% over its last 2 us.
- **A planted fault too close to its limit.** The first fault for the model was
  the low-threshold implant left off the detector islands. Its five times
  higher flicker noise gave 2.65 mV at OUT and 1.05 false WAKEs a day at tt,
  and 0.03 a day at ff, where the threshold is higher. A fault that is caught
  by 5% at one corner proves little, so the planted fault is now the comparator
  instanced with six units on its eight-unit side, which drops the chain
  threshold to 9.1 mV and gives about 10^5 false WAKEs a day at ss.
