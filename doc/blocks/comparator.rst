Comparator
==========

Design
------

``lesvane_comparator`` has a reference of its own, a preamplifier whose input-pair width
ratio sets the threshold, a second gain stage and an output stage. The hysteresis is a
small switched current on the preamplifier's outputs.

- The reference is a Vgs over a poly resistor. MB (a narrow VBP unit) feeds two lvt diodes
  at low density (W=8 L=0.5), and the follower MF (W=0.42 L=8) puts their two Vgs less its
  own across RB (``res_high_po_0p35``, l=3200, about 3.0 Mohm). The current falls with
  temperature a little faster than the input pair's mobility does, so the rising threshold
  falls from about 20.6 mV at -20 C to about 19 mV at 85 C. MF runs at a far higher density
  than the diodes, and the PTAT part of that difference sets how steep the fall is. The
  reference is not a loop, so it needs no start-up.
- The preamplifier tail is four units of the reference (about 240 nA at tt). The input
  pair is ``nfet_01v8_lvt``, four units on INP (VREF) against five on INN (OUT). Each unit
  is four W=0.42 L=8 devices in series, so the pair works in moderate to strong inversion,
  where the offset of the 5/4 ratio follows the square root of current over mobility and
  not UT. At a fixed current the ratio offset rises with temperature, and the falling
  reference more than cancels that (see the wake margin at 85 C below).
- Each preamplifier side has two ``pfet_01v8`` W=0.5 L=20 diodes and one device of the
  same size with its gate on the other side. The preamplifier gain is then about four, so
  that the second stage's offset counts for little. The loads do not latch.
- The second stage is a PMOS pair (four W=4 L=2 units a side) on six reference units
  (about 360 nA), loaded by two NMOS diode units and one cross-coupled unit a side.
- The output stage compares a copy of one second-stage diode unit (XMO) with two
  reference units (XMR, about 120 nA), so that drive switches where the second stage
  balances. A CMOS inverter drives COMP.
- The hysteresis comes from two sinks of a few nA (W=0.5 L=9), copies of the reference.
  One pulls on first_p while COMP is high and the other on first_n while COMP is low, so
  the preamplifier's balance moves by half the window each way. The window is about 4.8 mV
  at tt and is set by a current ratio and the pair's gm, not by a latch's unit mismatch.
  It shrinks with the reference at 85 C, to 3.4 mV at ss_085C_1v62.
- In power-down (VBP at VDD, VBN at VSS) a ratioed inverter on VBN (XMWN, W=2 L=4,
  against four long PMOS on the diode stack) takes sleep high. MSD then pulls the diode
  stack to VSS, so the reference stops at once, and the keeper XMK holds drive high, so
  COMP is low. While the bias runs, sleep is low and the keeper's gate sits at VDD. XMWN
  is two VBN units wide because at enable it must pull sleep low against the PMOS while
  MSD still holds the stack low.

The comparator draws nothing from VBN, whose only load here is XMWN's gate, and VBP drives
only the gate of MB. Its decisions move only local nodes, so they do not reach the shared
lines.

Sizes
-----

- The input units are lvt because the pair's Vgs in moderate inversion, with regular-Vt
  devices, left the tail at 17 to 96 mV across corners. With lvt the tail is about 100 mV at
  ss_n20C_1v62, and the tail units are W=4 L=4 so that their VDsat stays near 40 mV.
- The ratio is 5/4 because inversion only adds to a ratio's weak-inversion offset, and the
  earlier 8/5 pair, mostly in weak inversion, already gave 23.8 mV at ff_085C_1v98. A
  smaller ratio needs more current for 20 mV.
- Four devices in series give the pair a W/L low enough for moderate inversion at 240 nA,
  with about 190 fF at INN. Longer stacks raise the input capacitance.
- The offset that the preamplifier loads add falls with their length only, so the loads
  are the longest single devices (L=20). Stacks of two would halve it and double the
  capacitance on the preamplifier outputs (see the design failures).

Ports
-----

================ ===== ==============================================================
Port             Dir   Description
================ ===== ==============================================================
VDD, VSS         sup   supply
INP              in    VREF
INN              in    the OTA's OUT, about 189 fF at tt_025C_1v80
VBP              in    gate of MB only
VBN              in    not loaded, kept for the chain's wiring
COMP             out   high when VREF - OUT exceeds the rising threshold, drives one
                       ``sky130_fd_sc_hd__inv_1``
================ ===== ==============================================================

Results
-------

All figures are from the schematic (no layout exists for this block). The block decks are
in ``bench/block/blocks.toml`` and each figure comes from ``signoff sim
bench/block/blocks.toml DECK --corner CORNER --samples 0``. The crossed corners
(ss_085C_1v62, ff_n20C_1v98) were run with the same decks from a scratch configuration
that adds the two corners in the form of ``signoff/lesvane_crossed.toml``. COMP drives a
kit ``inv_1`` in every deck, and both inputs are fed through 10 kohm.

Thresholds are VREF - OUT at which COMP crosses VDD/2 while OUT ramps at 2 mV/ms, first
down and then back up, on the bias block's own lines (``comparator_bias``). Current and
input capacitance are from ``comparator_threshold``, with its bias stub of 250 nA on each
line. Delay is from the moment OUT passes a threshold to COMP crossing VDD/2, for a step to
5 mV past it (``comparator_delay``).

============== ======= ======= ======= ========= ========= ======= ======= =========
Corner         Rising  Falling Hyst.   Rest      Tripped   Delay   Delay   INN
               mV      mV      mV      nA        nA        rise us fall us fF
============== ======= ======= ======= ========= ========= ======= ======= =========
tt_025C_1v80   20.29   15.52   4.77    761       877       1.96    1.55    189
ss_n20C_1v62   20.55   16.13   4.42    975       1123      1.72    1.28    209
ff_085C_1v98   19.25   14.75   4.50    537       605       2.82    2.33    181
ss_085C_1v62   19.24   15.87   3.38    445       509       3.07    2.41    184
ff_n20C_1v98   20.59   14.29   6.29    1058      1222      1.44    1.16    193
============== ======= ======= ======= ========= ========= ======= ======= =========

The rising threshold falls from 20.6 mV at -20 C to 19.2 mV at 85 C, on purpose (see the
wake margin at 85 C). The earlier weak-inversion pair gave 16.9 to 23.8 mV, rising with
temperature. The runs of the present netlist were made from a scratch configuration that is
``bench/block/blocks.toml`` with the two crossed corners added, so its runs at the three
other corners are those of the command above. Mismatch, 30 samples at tt_025C_1v80
(``signoff sim bench/block/blocks.toml comparator_threshold --corner tt_025C_1v80
--samples 30``):

================== ========= ========= ========= =========
Figure             Mean      Sigma     Min       Max
================== ========= ========= ========= =========
rising threshold   20.28 mV  1.69 mV   17.46 mV  24.17 mV
falling threshold  15.53 mV  1.72 mV   12.43 mV  19.59 mV
hysteresis         4.75 mV   0.21 mV   4.37 mV   5.21 mV
current at rest    760 nA    28 nA     700 nA    821 nA
current, tripped   876 nA    32 nA     805 nA    947 nA
================== ========= ========= ========= =========

Power-down (``comparator_powerup``, VBN at VSS and VBP at VDD from the stub, then the stub
currents ramp up over 5 us):

============== ============= ================== ==================
Corner         Current nA    COMP, power-down   COMP, bias ramp
============== ============= ================== ==================
tt_025C_1v80   0.007         2.6 nV             0.15 mV
ss_n20C_1v62   0.004         0.8 nV             0.15 mV
ff_085C_1v98   0.12          9.8 nV             0.02 mV
ss_085C_1v62   0.080         4.5 nV             0.14 mV
ff_n20C_1v98   0.008         5.2 nV             0.14 mV
============== ============= ================== ==================

Decisions on the chain's own lines
----------------------------------

``bench/comparator_lines.spice`` places the comparator on the bias block with the OTA and
the detector on their lines, the OTA's inputs at rest and its own OUT left to itself. OUT
is a bench source through 10 kohm, ramped at 2 mV/ms from 12 mV below VREF through the
rising trip to 28 mV below, and then from 21 mV below back through the falling trip. It
prints ``extra_transitions`` (COMP crossings of VDD/2 beyond one rise and one fall, or 100
when either is missing) and ``kick_mv``, the largest move of VREF, VBN or VBP within 30 us
after each decision against its value 2 us before. The rows ``comparator_chatter`` and
``comparator_kick`` in ``signoff/lesvane.toml`` hold them at 0 and 1 mV. Figures from
``signoff sim signoff/lesvane.toml comparator_lines --corner CORNER --samples 0``,
schematic:

============== ================== ========== ===============
Corner         extra_transitions  kick_mv    CPU, s
============== ================== ========== ===============
tt_025C_1v80   0                  0.30       31
ss_n20C_1v62   0                  0.28       33
ff_085C_1v98   0                  0.28       27
ss_085C_1v62   0                  0.23       24
ff_n20C_1v98   0                  0.43       30
============== ================== ========== ===============

The CPU column is ngspice's ``rusage time`` of one run on a loaded machine. The crossed
corners are from a scratch configuration. The deck also prints ``threshold_mv`` and
``hysteresis_mv`` (VREF - OUT at the first rise, and that less VREF - OUT at the last
fall), which the rows ``comparator_threshold`` (18 to 22 mV) and
``comparator_hysteresis`` (at least 3 mV) hold at the three corners and, in
``signoff/lesvane_crossed.toml``, at ss_085C_1v62. With the netlist as it now stands the
deck read 20.23 / 20.49 / 19.15 / 19.19 mV and 4.89 / 4.51 / 4.43 / 3.40 mV at tt,
ss_n20C_1v62, ff_085C_1v98 and ss_085C_1v62, with no extra transition and a kick of at
most 0.30 mV. Its measurement is tested on synthetic waveforms in
``tests/test_comparator_lines.py``.

The same deck with the earlier netlist at ff_085C_1v98 printed 4 extra transitions and a
kick of 31 mV, so the deck sees the fault it was written for.

Chain wake near the trip
------------------------

``signoff sim signoff/lesvane.toml wake_m56 --corner ff_085C_1v98 --at pdbm=-57.2``
(schematic, with the detector core extracted as in every chain testbench, netlist of
commit 87e5a03, which differs from the present one in the power-down hold only) gave a
wake_delay_us of 25.0. OUT had moved 22.1 mV from rest when WAKE rose, about 1.5 mV past
the rising trip, and COMP rose once, 15.8 us after burst start, with no other transition.
The run cost 14.8 core-minutes.

The same command with ``--at pdbm=-56.8`` on the netlist before the tilt (commit e29d4dc)
gave a wake_delay_us of 22.0, with OUT 24.3 mV from rest when WAKE rose, about 3.7 mV past
the trip, and one COMP
rise 12.4 us after burst start (12.5 core-minutes). That run also shows a COMP pulse of
0.5 us at 5.6 us, while the supply and the bias come up together (see the open items).
The qualifier holds its counter clear until OTA_RST falls, so the pulse does not reach
WAKE.

Wake margin at 85 C
-------------------

We want the model's wake threshold at or below -58.0 dBm at every corner, 2 dB of input
margin at -56 dBm. The detector's responsivity falls as 1/T, so a comparator threshold that
falls with temperature keeps the hot margin. The threshold must stay at 20 mV at tt and
within 18 to 22 mV at every corner, because the false-wake rate rests on it, and the width
ratio still sets it. The model's threshold also carries the comparator's delay, because
its threshold ramp moves at 0.5 mV/us.

Model figures, from schematic block runs at the corner, mismatch-free die, by ``signoff sim
signoff/lesvane.toml wake_threshold --corner CORNER --samples 0`` and, for ss_085C_1v62,
``signoff sim signoff/lesvane_crossed.toml wake_threshold --corner ss_085C_1v62 --samples
0``:

============== ========= ========= ========= ========= ========= =========
Corner         Before    Tilt      Fast      Moderate  Tilt      Fast
               dBm       dBm       dBm       dBm       chain mV  chain mV
============== ========= ========= ========= ========= ========= =========
tt_025C_1v80   -58.53    -58.51    -58.58    -58.50    21.67     21.27
ss_n20C_1v62   -59.08    -58.92    -59.00    -58.92    21.91     21.57
ff_085C_1v98   -57.74    -57.97    -58.08    -57.93    21.02     20.48
ss_085C_1v62   -57.53    -57.72    -57.85    -57.72    21.19     20.67
============== ========= ========= ========= ========= ========= =========

The chain thresholds before the tilt were 21.59, 21.13, 22.13 and 22.18 mV in the same
order. Fast and Moderate are the two versions of the second attempt below, which was not
kept.

The first attempt tilts the reference. The diodes were widened from W=4 to W=8, MF
lengthened from L=2 to L=8 and RB shortened from l=5000 to l=3200, which lowers the voltage
across RB and steepens its fall with temperature. The hysteresis sinks went from L=10 to
L=9, because the window shrinks with the reference at 85 C and fell to 3.0 mV at
ss_085C_1v62 without it. The comparator figures are those of the results above: the rising
threshold is 20.29 mV at tt, 20.55 and 20.59 mV at -20 C and 19.24 and 19.25 mV at 85 C,
the hysteresis at least 3.38 mV at every corner and 4.37 mV on the worst of 30 samples, the
sigma 1.69 mV against 1.68 mV before, 761 nA at rest at tt, no chatter and at most 0.43 mV
of kick. The hot corners gain 0.2 dB but stay short of -58.0 dBm, because the lower
current at 85 C slows the decision (3.07 us at ss_085C_1v62 against 2.72 us before), and
its ramp error gives back part of the tilt.

The second attempt shortened the decision on top of the tilt. Most of the delay is the
preamplifier's outputs recovering from their rest point, 20 mV from the trip, across the
gates of the loads and of the second stage pair. Every version that was faster also raised
the rising threshold's sigma, so the netlist keeps the tilt alone.

- Fast: the second stage pair went from W=4 L=2 to W=4 L=1 units (four a side, half the
  gate area on first_p and first_n), the second stage loads and XMO from L=4 to L=2, the
  output stage to four units a side and the hysteresis sinks to L=8. The delay for a 5 mV
  step fell to 1.47 us at tt, 2.09 us at ff_085C_1v98 and 2.32 us at ss_085C_1v62, and
  ff_085C_1v98 met -58.0 dBm. The sigma rose to 1.85 mV, and the shorter second stage
  loads are the cause: the same netlist with the pair back at L=2 read 1.82 mV, and with
  the loads and XMO back at L=4 1.70 mV. The current while tripped reached 996 nA at tt
  and 1075 nA on the worst sample. The kick on the chain's lines rose to 0.74 mV at
  ff_n20C_1v98, against 0.43 mV with the tilt alone. The other figures held (hysteresis
  at least 3.45 mV, MU 103 mV above VDsat at ss_n20C_1v62).
- Moderate: the pair change and the hysteresis sinks at L=8 alone, with the loads and the
  output stage as in the tilt. The delay fell to 2.64 us at ss_085C_1v62, but the model's
  chain threshold there did not move (21.23 mV against 21.19 mV), which points at the
  wider hysteresis raising the rising trip by as much as the shorter delay gained. Its
  sigma was 1.72 mV.

The sigmas of Fast and Moderate are from ``signoff sim bench/block/blocks.toml
comparator_threshold --corner tt_025C_1v80 --samples 30`` with each netlist in place. The
two sigmas that locate the cause, and the delays (``comparator_delay``), are from the same
decks through scratch configurations that add the crossed corners or point at copies of
the netlist under test. With the tilt alone, ss_085C_1v62 keeps 0.28 dB to go. With the
threshold there at 19.2 mV, the tilt has about 1 mV left inside the band, but ff_085C_1v98
reads 0.55 mV lower in ``comparator_threshold`` (18.70 mV) and would leave the band first.
A deeper tilt tried at the block level (MF L=12, RB l=2900) moved ss_085C_1v62 by 0.3 mV,
about 0.06 dB.

Headroom
--------

At ss_n20C_1v62 with OUT 17 mV below VREF (COMP low), the saturated devices that were
checked keep VDS at least 55 mV above their VDsat: the preamplifier tail MT by 55 mV, the
second stage tail MU by 60 mV, MF by 150 mV, the top input devices by 175 mV and the
second stage pair by more. With OUT 25 mV below VREF (COMP high) MT keeps 52 mV and MU
62 mV. The tilted reference runs about 9% more current at this corner than the earlier
one, which costs MT 6 mV. The lower three devices of each input stack work in the linear
region by design. These figures are from a scratch operating-point deck on the bias
block's lines, run through ``signoff sim`` at the corner with OUT held at VREF - 17 mV and
VREF - 25 mV, not from a committed bench.

The preamplifier gain was 4.2 at tt_025C_1v80 on the netlist before the tilt, from a DC
sweep of the same kind. It was not measured again.

Design failures
---------------

- With the power-down hold on the diode stack, the comparator drew 124 nA 20 to 50 us
  after EN fell and 52 nA 30 us later at tt (``signoff sim bench/block/blocks.toml
  comparator_powerdown --corner tt_025C_1v80 --samples 0``, the bias block's own lines),
  and the whole macro 78 nA in the ``current`` testbench's power-down window. The stack
  only decays through its own lvt diodes, so the reference kept running on a falling
  current for tens of microseconds. The hold now senses VBN, and MSD pulls the stack
  down: 5.5 nA at tt and 5.7 nA at ff_085C_1v98 in the same window, 1.7 and 1.9 nA
  later. At ss_n20C_1v62 it reads 56 nA in the first window and 2.5 nA later. With
  XMWN at W=0.42 L=4 the block did not start at tt or ff (``comparator_powerup``: 208
  and 216 nA at rest, the reference held off), because XMWN could not pull sleep low
  against the PMOS while MSD held the stack; at W=2 L=4 it starts at every corner
  (761 / 975 / 537 nA at rest at tt / ss / ff).
- A single pair with a diode and cross-coupled PMOS load took 8.5 us for a 5 mV step at
  tt. The fix was a preamplifier ahead of the decision stage.
- The first power-down pull-down was an NMOS gated by VBP. At ff VBP sits near 1 V, so it
  held COMP at 0.4 V when it should have been high.
- ``nfet_01v8`` W=0.42 L=20 fails the model's parameter check at ss, -20 C (negative
  Pclm). A keeper stack of ``pfet_01v8`` W=0.42 L=20 also stopped the ss runs. No device in
  the block uses either size.
- The weak-inversion pair (8 against 5 units of W=4 L=2 on one VBN unit) had a threshold of
  n UT ln(8/5), 16.9 mV at ss_n20C_1v62 and 23.8 mV at ff_085C_1v98. A sweep of unit size
  and of beta-multiplier currents left the same 33 to 40% rise, since every such current
  rises with temperature. The fix was the reference above and the lvt pair in moderate to
  strong inversion.
- On the bias block's lines at ff_085C_1v98 the earlier block changed state 35 times in
  33 us at the rising trip, and each decision moved VREF by up to 10 mV and VBN by 35 mV.
  The cause was the keeper, two long PMOS gated by VBN in series with drive, which swings
  rail to rail, and the tail and output units on VBN and VBP. The fix moved every bias
  gate but MB onto the local reference and gated the keeper from a local static node.
- Regular-Vt input units left the tail 17 to 96 mV above VSS, too little for any tail
  device at ss, -20 C. The units are lvt.
- Cross-coupled NMOS loads in the second stage set the hysteresis from the mismatch of a
  few load units. With a gain of 1.7 ahead of them the hysteresis was 1.2 to 7.7 mV over
  30 samples, and load units four times larger made the decision take 5 us or more. The switched sinks on
  the preamplifier outputs replaced them (4.0 to 4.7 mV over 30 samples).
- A preamplifier with stacked loads (L=40) had a threshold sigma of 1.15 mV and a delay of
  5.3 us, because its outputs saturate while the input sits 20 mV from the trip and recover
  slowly. Single L=20 loads give 1.68 mV and 1.9 us.
- A first power-down hold relied on the leakage of an off PMOS alone to take sleep high.
  In power-down COMP then sat at VDD at ss_085C_1v62, and the block drew 278 nA at
  ff_n20C_1v98 (``comparator_powerup``). Long PMOS gated by the diode stack now pull sleep
  high.
- A keeper of four long PMOS gated by the diode stack still carried tens of nA at
  ff_085C_1v98, which moved the output stage's switching point and the rising threshold to
  25 mV there. The keeper now has its gate at VDD while the bias runs.

- A deeper tilt (diodes W=16, MF L=8, RB l=2800) left the hysteresis at 2.75 mV at
  ss_085C_1v62, and its threshold measurement failed at ff_085C_1v98
  (``comparator_threshold``). It was not kept.
- A second stage pair of two W=4 L=2 units a side, half the earlier gate area, left MU
  only 34 mV above its VDsat at ss_n20C_1v62, because the pair's Vgs rose. Four W=4 L=1
  units give the same area at twice the W/L and leave MU about 100 mV.
- A second stage tail of eight units in place of six, with the output stage left at two
  units against two, lowered the rising threshold by 2.3 mV at tt, because XMO then
  outweighed XMR before the second stage balanced.

Open items
----------

- The rising threshold's sigma is 1.69 mV against the comparator's share of 1.6 mV. With
  the OTA's 1.2 mV it combines to about 2.1 mV, under the specification's 2.5 mV but over
  the 2.0 mV budget. By hand, from the kit's Vth mismatch coefficients, about 1.0 mV
  of it is the input pair and about 1.1 mV the preamplifier loads. Longer loads lower it
  at the cost of delay.
- The delay for a 5 mV step is 1.96 us at tt, 2.82 us at ff_085C_1v98 and 3.07 us at
  ss_085C_1v62 against about 1.5 us. About two thirds of it at tt is the preamplifier's
  recovery from its rest point, 20 mV from the trip. The chain's OUT approaches the trip
  at about 0.75 mV/us rather than in a step.
- Hysteresis at ss_085C_1v62 is the least of the corners, and it falls with the tilt.
- The model's wake threshold is -57.97 dBm at ff_085C_1v98 and -57.72 dBm at
  ss_085C_1v62, short of -58.0 dBm. A faster decision needs less capacitance on the
  preamplifier's outputs without more offset (see the wake margin at 85 C).
- In the chain, with EN rising with the supply, COMP pulses high for 0.5 us during the
  ramp (see the chain wake above). A 30 us run of the chain deck at ff_085C_1v98 from a
  scratch configuration shows VREF - OUT at 26 mV when COMP rises and up to 45 mV between
  3 and 8 us, so the pulse is a true decision on the OTA's start-up lag, the case of the
  design review's R5. The earlier keeper, gated by VBN, hid it. The qualifier holds its
  counter clear while OTA_RST is high. A hold gated from the preamplifier tail's mirror
  removed the pulse at ff_085C_1v98 only while it was too weak to release drive at that
  corner, so it was not kept.
- Not run: noise, the mismatch threshold and the false-wake model with the new block
  (``model/characterise.py``, other than ``wake_threshold`` above), and every chain
  testbench with the present netlist (the two wakes above ran on earlier ones).
