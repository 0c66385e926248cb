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
on, and each design failure met, with its cause and fix. Figures are from the
schematic with estimated wire loads unless they name the extracted detector
core.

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

CPU time of the benches
-----------------------

The whole ``.ci/run`` of a fresh clone of commit cd03999 took 53.6 minutes
(3217 s) on 8 cores, with nothing else running on the machine. The three
configurations run at once (``lesvane`` on every core, the two small ones on
two each), so up to twelve processes shared the eight cores for its first 25
minutes. The table sums ngspice's own analysis time (``rusage time`` at the end
of each deck) over every run of a bench in that run's ``build/signoff/*/spec``
folders, and gives the longest single run. The fa4efa3 column is the earlier
whole run on a loaded machine, with two more simulations beside it.

======================== ======= ============= ============= ============
Bench                    Runs    fa4efa3       cd03999       Longest run
======================== ======= ============= ============= ============
burst_m70                3       132.4         60.5          21.5 min
wake_m56                 3       76.2          38.2          13.0 min
wake_m50                 3       60.7          31.7          10.8 min
wake_en                  3       16.6 (1 run)  23.9          8.0 min
idle                     90      101.0         40.9          0.6 min
idle_slow_ramp           3       26.3          9.8           6.4 min
current                  1       20.8          9.4           9.4 min
offset                   30      11.3          6.9           0.3 min
startup                  3       2.8           1.5           0.6 min
ota_loop, noise, ripple  7       1.2           0.8           0.5 min
comparator_lines         3       -             1.5           0.6 min
threshold                30      22.5 (wall)   13.1          0.6 min
agreement                1       8.4 (wall)    13.3          13.3 min
false_wake               3       12.1 (wall)   3.1           1.1 min
wake_threshold           3       -             0.5           0.2 min
crossed, wake_m56        1       -             14.4          14.4 min
crossed, wake_en         1       -             14.6          14.6 min
crossed, other four      4       1.9           1.5           0.7 min
lesvane_detector         6       7.4           4.6           1.7 min
faults                   4       7.2           17.5          13.1 min
total                            about 510     about 308
======================== ======= ============= ============= ============

The run missed the 45-minute aim by nine minutes, for two reasons:

- signoff starts benches in the order of their rows, and the locked rows come
  first, so ``agreement`` (13 minutes of one core since it reads OUT at the
  band-pass peak, about 28 us into the burst, at reltol 3e-5) started 25
  minutes in, behind the RF testbenches and the 90 ``idle`` runs, and ended
  the spec check alone at 38 minutes.
- The faults run after the spec check, and ``model_hp_from_fast`` reruns the
  whole agreement bench, another 13 minutes alone.

The new rows added about 80 core-minutes: ``wake_en`` at ss and ff, the crossed
corner's two RF testbenches, the longer agreement and its fault.

The fa4efa3 run missed its bound for the same first reason and because its
project rows started after the 90 ``idle`` runs. Step settings that read the
detector within 2% cost more, not less. Run in pairs at tt, xtrtol 20 with
reltol 1e-5 and chgtol 1e-12 took 1315 s against 1290 s for ``burst_m70`` and
970 s against 736 s for ``wake_en``, about 205 to 218 core-minutes for the RF
benches against 184, so they were not taken into the testbenches (Time step of
the RF testbenches).

The cuts made earlier, each checked on its figures before it was kept:

- Tail, divider and replica units of the OTA and comparator, and the detector's
  tails, became single instances with ``mult`` and ``m``, which keeps their
  averaged mismatch and removes 63 device evaluations a step; matched and
  ratioed units stay separate. ``ota_loop`` reads exactly as before.
- A 200 ns step ceiling (``tran 20n T 0 200n``) in the long benches in place of
  the 20 ns that ``tran 20n`` implied: ``idle`` at tt went from 158 s to 121 s
  with the same figures.
- ngspice lowers trtol to 1 whenever an XSPICE element is present; the
  qualifier's wrapper restores 7 (``xtrtol``), which also fixed the stop at a
  bare EN edge. ``idle`` at tt then took 80 s.
- The carrier-free benches run at reltol 1e-3, where the Newton loop no longer
  stalls on clock edges (``idle`` at ff: 370 s and 472 000 iterations at 1e-4,
  91 s at 1e-3, same figures).
- The clock enters the qualifier's input bridge without the two kit
  inverters, whose ringing held the step near 0.7 ns between clock edges.

Tried and not kept: device bypass (``option bypass=1``) cut ``idle`` to 101 s
but moved its excursion from 0.148 to 1.38 mV; a fixed 45 or 60 ps maximum
step in the burst cost more iterations than the step control alone; slower
10 ns clock edges, 5 fF loads on the wrapper's inverters, a 100 fF pin load on
CLK and Gear integration left the step count as it was or raised it.

Match on the extracted core
---------------------------

The bench's shunt inductors were tuned on the schematic to 430 nH. The drawn
core adds about 4 fF of wiring to each of RFP and RFN, and with 430 nH the
differential gate swing then peaks at 430.6 MHz, with 16.88 mV at the carrier
for -56 dBm (``signoff sim signoff/lesvane_detector.toml match --corner
tt_025C_1v80 --samples 0``, extracted core, AC). A sweep with ``--at
lshunt=418n,...,426n`` put the peak on the carrier at 424 nH, which gives
17.27 mV there. The inductors were retuned once to 424 nH at tt and kept at
every corner, as a user tunes the match to the chip. The ``match`` bench in
``signoff/lesvane_detector.toml`` prints the peak frequency and the swing at
every corner: 434 MHz and 17.27 mV at each of the three.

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
value, so reltol = 1e-4 is set for every testbench. In the chain at trtol 7
the same setting reads the response 5.6% low (next section).

Time step of the RF testbenches
-------------------------------

Inside the burst the RF testbenches resolve the carrier, and ngspice's
truncation-error control sets the step. With the qualifier's XSPICE elements
in the circuit, ngspice uses the control variable ``xtrtol`` in place of trtol,
and the cosimulation wrapper sets it to 7 (``.option xtrtol=7``). A ``set
xtrtol`` in a deck's control section takes its place before the ``tran``, as
the log line "Override trtol to 50 for xspice 'A' devices" confirms. The RF
testbenches still run at trtol 7 and reltol 1e-4, because no setting tried
below reads the response within 2% for less CPU time.

The probe
~~~~~~~~~

Settings were compared on a short chain run. The probe is the deck that
``signoff sim signoff/lesvane.toml wake_m50 --corner tt_025C_1v80 --samples 0``
writes (extracted detector core, the other blocks schematic, the qualifier in
cosimulation), with ``pdbm=-56``, ``burst_len=2.5u``, ``tran 20n 122.5u 118u
200n`` and the control lines of each row, run by ``ngspice -b``. It stops at
119.9 us to print ``rusage all`` and then resumes, so the burst's iterations
are the difference of the two counts. Iterations do not depend on the load of
the machine, which changed the seconds of equal runs by up to a factor of two
here.
The response is the mean of VS_SIG - VS_REF from 121.4 to 122.4 us less its
mean from 119 to 120 us. The gate swing is the carrier amplitude of a
least-squares fit to v(RFP) - v(RFN) over the same microsecond, each point
weighted by the time it spans.

A maximum step holds for the whole run, and 25 ps over the 120 us before the
burst would cost about 5 million steps. The reference therefore paces the burst
alone. Two sine sources at three times the carrier (1.30176 GHz, 2 V offset,
1 V amplitude, 90 degrees apart, from 120 us) each drive a 1 pF capacitor that
connects to nothing else, and their truncation error holds every step of the
burst under 18 ps at trtol 1 and reltol 1e-5. Without the sources the same
tolerances take steps of up to 36 ps and read 0.2% lower, so the reference has
converged.

At -56 dBm (tt, extracted core):

============================================== ========= ======== ========= ==========
Setting                                        Response  Against  Gate      Burst
                                               mV        ref.     swing mV  iterations
============================================== ========= ======== ========= ==========
reference, steps under 18 ps                   0.4380    -        17.314    453 787
trtol 1, reltol 1e-5                           0.4372    -0.2%    17.314    351 687
present, trtol 7, reltol 1e-4                  0.4132    -5.6%    16.981    79 457
xtrtol 50, reltol 1e-5                         0.4293    -2.0%    17.121    101 243
xtrtol 17, reltol 3e-5                         0.4280    -2.3%    17.111    95 198
xtrtol 20, reltol 1e-5, chgtol 1e-12           0.4341    -0.9%    17.200    100 512
xtrtol 50, reltol 1e-5, chgtol 1e-12           0.4215    -3.8%    16.918    81 170
xtrtol 1, reltol 3e-5, chgtol 1e-11            0.4325    -1.2%    17.202    96 302
xtrtol 2, reltol 3e-5, chgtol 1e-11            0.4248    -3.0%    17.020    81 940
xtrtol 3, reltol 3e-5, chgtol 1e-11            0.4149    -5.3%    16.813    74 639
reltol 3e-5, xtrtol 120 from 119.9 us, paced   0.4225    -3.5%    17.033    81 748
============================================== ========= ======== ========= ==========

The last row runs at xtrtol 7 until 119.9 us, where the control section
stops, sets ``xtrtol=120`` and resumes, and the reference's two sources pace
the burst. Only ``xtrtol`` takes effect there. ngspice reads it again on
``resume``, while an ``option`` line at the stop left the running analysis's
reltol as it was.

What the rows show:

- Most of the error is in the gate swing. The trapezoidal rule lowers the
  simulated resonance of the match's tank as the step grows, and the match is
  tuned at its peak, so the swing falls and the response falls with its
  square. At reltol 1e-4 the response reads about 2% lower again than its
  swing gives.
- The swing follows closely the number of accepted points in the burst,
  whichever setting sets it. A response within 2% needs about 29 000 of them in the
  2.6 us, where the present setting takes 25 000.
- ngspice rejects 21 to 28% of the points at every setting. The inductors'
  limit on the step swings through each carrier cycle, and a step that has to
  shrink by more than 10% is redone. chgtol puts a floor under the inductors'
  tolerance where their flux crosses zero, but the share of rejected points
  stayed at 22 to 27%. Pacing does not help either,
  because sources that hold the step near 100 ps must run near the carrier,
  and the limit then swings with their own cycle.
- Every setting within 2% therefore costs 21 to 27% more iterations in the
  burst than the present one.

At -70 dBm (the same probe with ``pdbm=-70``):

============================================== ========= ======== ========= ==========
Setting                                        Response  Against  Gate      Burst
                                               uV        ref.     swing mV  iterations
============================================== ========= ======== ========= ==========
reference, steps under 18 ps                   17.43     -        3.455     378 781
present, trtol 7, reltol 1e-4                  15.12     -13.3%   3.388     70 321
xtrtol 50, reltol 1e-5                         15.69     -10.0%   3.415     79 586
xtrtol 20, reltol 1e-5                         16.72     -4.1%    3.446     122 805
xtrtol 20, reltol 1e-5, chgtol 1e-12           15.57     -10.7%   3.344     64 123
============================================== ========= ======== ========= ==========

Here the response reads far lower than its swing explains, by 0.6 to 1.6 uV
or 4 to 9% of the response, most at the present setting. A chgtol of 1e-12
lengthens the step at this level (median 109 ps, against 77 ps at -56 dBm),
because the inductors' flux then stays below the floor everywhere. The
baseband of ``burst_m70`` therefore reads low at every setting tried. Its row
counts WAKE pulses, and at tt the baseband (1.3 mV) stays far below the
chain's threshold (20.8 mV).

The testbenches at xtrtol 20, reltol 1e-5, chgtol 1e-12
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This setting costs about as much as xtrtol 50 at -56 dBm and reads closer, so
the four RF testbenches were run once with ``set xtrtol=20`` and ``option
reltol=1e-5 chgtol=1e-12`` in their control section (``signoff sim
signoff/lesvane.toml BENCH --corner CORNER --samples 0``, extracted detector
core, the other blocks schematic). Every row was met:

============ ============== ==================== ==================== ========
Bench        Corner         This setting         Last whole run       CPU, min
============ ============== ==================== ==================== ========
wake_m56     tt_025C_1v80   16.0 us, 37.2 mV     16.0 us, 35.4 mV     20.3
wake_m56     ss_n20C_1v62   15.0 us, 39.0 mV     16.0 us, 38.2 mV     17.9
wake_m56     ff_085C_1v98   18.0 us, 33.3 mV     19.0 us, 31.7 mV     27.1
wake_m50     tt_025C_1v80   11.0 us              12.0 us              18.2
wake_m50     ss_n20C_1v62   11.0 us              11.0 us              18.3
wake_m50     ff_085C_1v98   12.0 us              12.0 us              20.6
burst_m70    tt_025C_1v80   0, 1.31 mV           0, 1.27 mV           40.4
burst_m70    ss_n20C_1v62   0, 1.74 mV           0, 1.66 mV           36.1
burst_m70    ff_085C_1v98   0, 1.04 mV           0, 1.07 mV           38.1
wake_en      tt_025C_1v80   16.0 us, 37.3 mV     16.0 us              20.7
============ ============== ==================== ==================== ========

The figure is the row's (WAKE delay, or WAKE pulses for ``burst_m70``) and
the baseband swing at OUT where the bench prints it. CPU is ngspice's total
analysis time of the run. These ten runs shared the machine with other
simulations (load average 5 to 10 on 8 cores) and took together 258
core-minutes, against 184 in the last whole run, so the sum says little about
the setting itself. Two pairs were therefore run with both runs of a pair at
the same time, each by ``ngspice -b`` on the deck that ``signoff sim`` had
written, with ``rusage all`` in place of ``rusage time``:

=========================== ============ ========== ======== ==================
Run, tt                     Iterations   Rejected   CPU, s   Figures
=========================== ============ ========== ======== ==================
``burst_m70``, present      1 008 376    140 512    1290     0, 1.27 mV
``burst_m70``, this setting 938 391      121 465    1315     0, 1.31 mV
``wake_en``, present        530 263      64 531     736      16.0 us, 35.5 mV
``wake_en``, this setting   666 885      55 816     970      16.0 us, 37.3 mV
=========================== ============ ========== ======== ==================

At -70 dBm the setting costs about as much as the present one, and at
-56 dBm a quarter to a third more. Scaled by these pairs, the RF testbenches
of the last whole run would take 205 to 218 core-minutes in place of 184. The
setting raises the -56 dBm baseband by 2 to 5% and brings WAKE up to 1 us
earlier, so the wake rows are a little pessimistic at the present setting. The
RF testbenches keep it, and the open item ``rf_step_control`` stands.

Simulator settings
------------------

- ``gmin = 1e-14`` and ``rshunt = 1e14``. ngspice puts gmin across every junction. At its default of
  1e-12 S this sends picoamps into the 3 Gohm pseudo-resistor nodes of the OTA,
  where the real junctions carry femtoamps, and the OTA's output offset sigma
  read 5.3 mV over 30 samples. At 1e-14 it reads 0.65 mV, and 1e-15 gives
  0.68 mV. At 1e-15 the operating point of the powered-down chain did not
  converge, so 1e-14 is used. 10 fA/V from every node to ground
  (``rshunt = 1e14``) was added when an EN edge stopped the transient with
  XSPICE elements present; that stop turned out to come from trtol (below), and
  the shunt stays because it puts only about 20 uV on the pseudo-resistor
  nodes, equally on both sides.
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
``.noise``, 0.1 to 100 kHz. The first cut read 3.1 mV rms at tt, 2.6 mV of it
the flicker noise of the twelve nfet_01v8 detector fingers and 1.3 mV the
tails. The fingers are now nfet_01v8_lvt of the same size and the tails
W=5 L=20, and the project row ``noise`` reads 1.18, 1.01 and 1.41 mV at tt,
ss_n20C_1v62 and ff_085C_1v98 (``signoff sim signoff/lesvane.toml noise
--corner CORNER --samples 0``, schematic detector). The split by device, the
attempts and the reasons are in ``doc/blocks/detector.rst``. The amplifier is
now the largest part, 0.87 mV at tt and 1.05 mV at ff_085C_1v98, so the margin
at ff is 6%. The false-wake rate that this noise sets comes from the model,
which is not built yet.

The charge sampled on the OTA's inputs when OTA_RST opens is not seen by any
testbench, because ngspice devices are silent in transient. By hand: each input
keeps sqrt(kT Cin) = 0.14 fC rms on Cin = 5.3 pF, 2.8 mV at OUT through one
53 fF unit of Cf, 4.0 mV rms for the two sides together. OTA_FAST holds both
pseudo-resistors at a time constant of 8.4 us for 25 clock cycles after
release, which leaves 4.0 mV x exp(-25/8.4) = 0.2 mV. The pseudo-resistors'
own noise in the fast phase leaves about sqrt(2 kT/Cf) = 0.4 mV rms when they
return to 1 kHz. Together about 0.45 mV rms remain at the start of the slow
phase, against a threshold of 20 mV.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, with ``/tmp`` configurations that add these
corners to the project's cells and benches (``signoff sim CONFIG BENCH --corner
NAME --samples 0``, schematic except the detector row, which is on the
extracted core):

============================ ========= ========= ========= ========= ===========
Corner                       PM (deg)  HP (Hz)   LP (kHz)  noise mV  core mV
============================ ========= ========= ========= ========= ===========
ss_085C_1v62                 87.7      780       18.1      1.26      0.355
ff_n20C_1v98                 86.7      1277      25.8      1.12      0.485
ff_085C_1v62                 85.6      1490      25.3      1.41      0.353
ss_n20C_1v62, res/cap low    85.4      1251      27.1      1.08      0.474
ff_085C_1v98, res/cap high   87.3      792       16.9      1.29      0.361
============================ ========= ========= ========= ========= ===========

PM, HP and LP come from ``ota_loop`` (the lesser phase margin of both loops and
the band's corners), noise from ``noise``, and core from the detector's
``core`` bench. The chain's threshold from ``offset`` (OUT at rest to the trip,
nominal devices) is 24.6, 18.2, 24.4, 17.1 and 25.4 mV at the same corners, so
the comparator's threshold follows absolute temperature, as listed in
``signoff/pending``. Nothing stopped and no row was missed there. The
low-pass corner falls to 16.9 kHz where the resistors and capacitors are high
at ff 85 C; no row binds it. The start-up at ss_085C_1v62 is judged in CI by
``signoff/lesvane_crossed.toml``.

The wake at -56 dBm was run once at ss_085C_1v62, where the detector's
response is least and the comparator's threshold near its highest (the same
``/tmp`` configuration with the detector extracted, ``signoff sim CONFIG
wake_m56 --corner ss_085C_1v62 --samples 0``, 852 s of one core). WAKE came
22.0 us after the burst started, against 30 us, with 30.9 mV of baseband at
OUT against the chain's 24.6 mV threshold there. Baseband is proportional to
input power, so that is a margin of 10 log10(30.9/24.6) = 1.0 dB of input
power. At tt the same figures are 35.4 mV against 20.8 mV (the mean of the 30
``offset`` samples of the whole run), 2.3 dB. These runs were made before the
repairs of the review of the built chain; the present figures are under
"Margin at 85 C" below.

Margin at 85 C
--------------

Baseband is proportional to input power, so every margin below is 10 log10 of a
baseband ratio, in dB of input power. The model's wake threshold is the lowest
burst that wakes the mismatch-free die within 30 us, from block runs at the
corner (``signoff sim signoff/lesvane.toml wake_threshold --corner C --samples
0``, and ``signoff/lesvane_crossed.toml`` for ss_085C_1v62; model). The goal is
-58.0 dBm at every corner, 2 dB below the -56 dBm burst.

Before the repairs of the review of the built chain, the threshold was -58.60,
-59.70 and -57.12 dBm at tt, ss_n20C_1v62 and ff_085C_1v98 and -57.05 dBm at
ss_085C_1v62. The comparator's threshold followed absolute temperature (16.9 mV
at ss_n20C_1v62 to 23.8 mV at ff_085C_1v98) while the detector's response falls
as 1/T.

============================================ ========= ========= ========= ============
Attempt                                      tt        ss -20 C  ff 85 C   ss 85 C
============================================ ========= ========= ========= ============
before (the netlists of 6666c69 with the     -58.60    -59.70    -57.12    -57.05
detector's tails at 250 nA)
1. comparator threshold flat (19.8 to        -58.53    -59.08    -57.74    -57.53
20.6 mV), OTA high-pass corner 0.69 to
1.06 kHz, holds at the EN edge
2. the comparator's reference tilted, so    -58.51    -58.92    -57.97    -57.72
its threshold falls from 20.6 to 19.2 mV
between -20 and 85 C (kept)
3. a faster comparator decision on top of    -58.58    -59.00    -58.08    -57.85
2 (2.1 and 2.3 us at ff and ss 85 C
against 2.8 and 3.1 us), not kept because
the comparator's offset sigma rose from
1.69 to 1.85 mV
============================================ ========= ========= ========= ============

The kept netlist leaves ff_085C_1v98 0.03 dB and ss_085C_1v62 0.28 dB short of
-58.0 dBm, with 1.96 and 1.72 dB of input margin at -56 dBm. Tilting further is
blocked by the 18 mV floor at ff_085C_1v98, and the faster decision costs offset
through shorter loads on the preamplifier (``doc/blocks/comparator.rst``, Wake
margin at 85 C). The row stays in ``signoff/pending`` with these figures.

The front end is within 7% of the swing that inductors of Q = 30 allow, and the
OTA's gain and the comparator's 20 mV are the specification's, so what is left
at 85 C is the detector's own loss of responsivity with temperature (n UT in
its square law) and the time that the band-pass response takes to reach the
threshold within the 30 us. A detector with a lower slope factor, or one whose
response tracks the threshold, would be needed for the last few tenths of a dB;
neither was tried here.

On transistors, a burst set so that OUT's peak sits just past the trip at
ff_085C_1v98 woke cleanly (``signoff sim signoff/lesvane.toml wake_m56 --corner
ff_085C_1v98 --samples 0 --at pdbm=-56.8``, schematic with the detector
extracted): OUT peaked about 3.7 mV past the trip, COMP rose once, and WAKE
came 22.0 us after the burst started. At -57.2 dBm, about 1.5 mV past the trip,
WAKE came at 25.0 us with one COMP transition (the comparator of the first cut
of this repair).

A WAKE before the burst
-----------------------

``wake_m56``, ``wake_m50`` and ``wake_en`` stop once WAKE rises. A WAKE before
the burst used to stop the run before the window in which the testbench read
the supply, so the figure went missing instead of failing, and a negative delay
would have passed the rows' maximum. The testbenches now read the supply as the
run's highest VDD and print 1000 us for a WAKE before the burst. One run of
``wake_m50`` with the burst moved to 100 us, after the fast phase ends but
before the 120 us that the testbench counts from (``signoff sim
signoff/lesvane.toml wake_m50 --corner tt_025C_1v80 --samples 0 --at
t_burst=100u``, schematic), printed 1000 us and missed the row. With the burst
at 80 us, inside the fast phase, the chain did not wake at all and the run
printed 35 us, also a miss.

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
  kept and the RF figures read about 10% low. This is open. The settings
  tried since are in Time step of the RF testbenches.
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
- **Detector response read low at -70 dBm.** The chain probe at -70 dBm reads
  VS_SIG - VS_REF 13.3% below a run with steps under 18 ps at the present
  setting, and 4.1% below at xtrtol 20 and reltol 1e-5, more than the gate
  swing explains (Time step of the RF testbenches). The error falls as the
  step shrinks, and its cause is not known. Not fixed, because the setting
  with the least error cost 75% more iterations in the burst, and
  ``burst_m70`` counts WAKE pulses with its baseband far below the threshold.
- **d_cosim stopped on a time reversal.** As above; fixed by the 1 ns
  precision.
- **The wake testbenches misread WAKE at ff.** The run stopped when WAKE passed
  0.9 V, but the delay was read where WAKE passes half the supply, 0.99 V at
  ff_085C_1v98, which it had not reached, and a missing WAKE was caught only
  above one second, so the figure read 999880 us. The run now stops at 1.45 V,
  and a WAKE that never comes reads the 35 us window. The two rows at ff were
  run again alone (``signoff sim signoff/lesvane.toml wake_m56 --corner
  ff_085C_1v98``, and the same for wake_m50): 19.0 us and 12.0 us.
- **Output noise of 3.1 mV rms.** The nfet_01v8 detector fingers carried
  2.6 mV of flicker noise and the W=1 L=4 tails 1.3 mV. Low-threshold fingers
  of the same size and W=5 L=20 tails bring ``noise`` to 1.0 to 1.4 mV
  (``doc/blocks/detector.rst``).
- **Operating point lost at ss_n20C_1v62.** A first noise fix lengthened the
  VBN_DET unit to L=20, and the BIAS_OK source then needed eight units in
  series to keep its ratio. With EN low their seven inner nodes float, and
  ``startup`` stopped with too many iterations at ss_n20C_1v62. The VBN_DET
  unit stayed W=1 L=4, and the tails took its W/L at L=20 instead.
- **Match detuned by the drawn core.** About 4 fF of wiring on each RF line
  moved the match's peak to 430.6 MHz and cost 7% of the core's response at
  tt. The shunt inductors were retuned once to 424 nH on the extracted core.
- **Newton loop stalled on clock edges.** With reltol 1e-4 one ``idle`` run
  at ff_085C_1v98 took 472 000 iterations for 27 000 time points and 370 s;
  each clock edge through the kit inverters of the cosimulation wrapper took
  tens of iterations. The testbenches without a carrier now set reltol 1e-3,
  which reads the same figures (``idle`` excursion 0.372 against 0.374 mV at
  ff, 0.083 against 0.083 mV at ss; ``startup`` 23.1 and 73.0 us against 23.2
  and 73.0 us at tt) in a quarter of the time at ff. The RF testbenches keep
  reltol 1e-4 for the carrier, and ``current`` keeps it for the synthesised
  qualifier, whose kit flops lost their state at 1e-3 (OTA_RST and OTA_FAST
  pulsed from 28 us on, where the RTL holds them until release).
- **Listening current read inside the fast phase.** With the new detector the
  qualifier releases the amplifier later, and the fast phase ended at 99 us,
  inside the 95 to 110 us window of ``current``. The window now runs from 110
  to 125 us, EN falls at 130 us, and a fast phase that still runs at 105 us
  makes the figure read 1 mA, so that it fails.
