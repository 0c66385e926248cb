Comparator
==========

Design
------

``lesvane_comparator`` has a reference of its own, a preamplifier whose input-pair width
ratio sets the threshold, a second gain stage and an output stage. The hysteresis is a
small switched current on the preamplifier's outputs.

- The reference is a Vgs over a poly resistor. MB (a narrow VBP unit) feeds two lvt diodes
  at low density, and the follower MF puts their two Vgs less its own across RB
  (``res_high_po_0p35``, l=5000, about 4.7 Mohm). The current is about 60 nA at tt and
  falls by about 40% from -20 C to 85 C, about as the input pair's mobility falls. MF runs
  at a far higher density than the diodes, and the PTAT part of that difference steepens
  the fall. The reference is not a loop, so it needs no start-up.
- The preamplifier tail is four units of the reference (about 240 nA at tt). The input
  pair is ``nfet_01v8_lvt``, four units on INP (VREF) against five on INN (OUT). Each unit
  is four W=0.42 L=8 devices in series, so the pair works in moderate to strong inversion,
  where the offset of the 5/4 ratio follows the square root of current over mobility and
  not UT. At a fixed current the ratio offset rises with temperature, and the falling
  reference cancels that to within 0.9 mV over the five corners.
- Each preamplifier side has two ``pfet_01v8`` W=0.5 L=20 diodes and one device of the
  same size with its gate on the other side. The preamplifier gain is then about four, so
  that the second stage's offset counts for little. The loads do not latch.
- The second stage is a PMOS pair (four W=4 L=2 units a side) on six reference units
  (about 360 nA), loaded by two NMOS diode units and one cross-coupled unit a side.
- The output stage compares a copy of one second-stage diode unit (XMO) with two
  reference units (XMR, about 120 nA), so that drive switches where the second stage
  balances. A CMOS inverter drives COMP.
- The hysteresis comes from two sinks of about 3 nA, copies of the reference. One pulls on
  first_p while COMP is high and the other on first_n while COMP is low, so the
  preamplifier's balance moves by half the window each way. The window is about 4.3 mV at
  tt and is set by a current ratio and the pair's gm, not by a latch's unit mismatch.
- In power-down (VBP at VDD, VBN at VSS) the diode stack falls to VSS. A ratioed inverter
  on it (XMWN against four long PMOS) then takes sleep high, and the keeper XMK holds drive
  high, so COMP is low. While the bias runs, sleep is low and the keeper's gate sits at
  VDD. The inverter draws about 2 nA at tt and about 50 nA at ff_085C_1v98 while the bias
  runs, and nothing in power-down.

The comparator draws nothing from VBN, and VBP drives only the gate of MB. Its decisions
move only local nodes, so they do not reach the shared lines.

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
tt_025C_1v80   20.23   15.88   4.35    775       893       1.93    1.50    189
ss_n20C_1v62   19.75   15.77   3.98    892       1027      1.79    1.33    206
ff_085C_1v98   20.57   16.17   4.40    662       753       2.35    1.89    182
ss_085C_1v62   20.41   17.12   3.29    536       617       2.72    2.07    186
ff_n20C_1v98   19.82   14.28   5.54    992       1147      1.48    1.19    193
============== ======= ======= ======= ========= ========= ======= ======= =========

The rising threshold stays within 19.7 and 20.6 mV over the five corners, against 16.9 to
23.8 mV for the earlier weak-inversion pair. Mismatch, 30 samples at tt_025C_1v80
(``signoff sim bench/block/blocks.toml comparator_threshold --corner tt_025C_1v80
--samples 30``):

================== ========= ========= ========= =========
Figure             Mean      Sigma     Min       Max
================== ========= ========= ========= =========
rising threshold   20.23 mV  1.68 mV   17.42 mV  24.19 mV
falling threshold  15.90 mV  1.71 mV   12.83 mV  19.98 mV
hysteresis         4.33 mV   0.18 mV   4.00 mV   4.74 mV
current at rest    775 nA    27 nA     715 nA    835 nA
current, tripped   894 nA    32 nA     823 nA    964 nA
================== ========= ========= ========= =========

Power-down (``comparator_powerup``, VBN at VSS and VBP at VDD from the stub, then the stub
currents ramp up over 5 us):

============== ============= ================== ==================
Corner         Current nA    COMP, power-down   COMP, bias ramp
============== ============= ================== ==================
tt_025C_1v80   0.008         2.6 nV             0.14 mV
ss_n20C_1v62   0.005         0.8 nV             0.14 mV
ff_085C_1v98   0.16          9.8 nV             0.09 mV
ss_085C_1v62   0.087         4.5 nV             0.13 mV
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
tt_025C_1v80   0                  0.34       28
ss_n20C_1v62   0                  0.27       29
ff_085C_1v98   0                  0.36       30
ss_085C_1v62   0                  0.28       28
ff_n20C_1v98   0                  0.40       29
============== ================== ========== ===============

The CPU column is ngspice's ``rusage time`` of one run on a loaded machine. The crossed
corners are from the scratch configuration.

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

The same command with ``--at pdbm=-56.8`` on the present netlist gave a wake_delay_us of
22.0, with OUT 24.3 mV from rest when WAKE rose, about 3.7 mV past the trip, and one COMP
rise 12.4 us after burst start (12.5 core-minutes). That run also shows a COMP pulse of
0.5 us at 5.6 us, while the supply and the bias come up together (see the open items).
The qualifier holds its counter clear until OTA_RST falls, so the pulse does not reach
WAKE.

Headroom
--------

At ss_n20C_1v62 with OUT 17 mV below VREF (COMP low), every device that works saturated
keeps VDS at least 57 mV above its VDsat: the second stage tail MU by 57 mV, the
preamplifier tail MT by 61 mV, MF by 90 mV, the top input devices by 180 mV and the rest by
more. With OUT 25 mV below VREF (COMP high) MT keeps 58 mV and MU 59 mV. In the switched
second stage the cross-coupled unit on the low side keeps 34 mV, which does not matter once
the stage has switched. The lower three devices of each input stack work in the linear
region by design. These figures are from a scratch operating-point deck on the bias
block's lines (``ngspice`` with signoff's ``run.sp`` header for the corner), not from a
signoff bench, on the netlist of commit 87e5a03, whose other devices are those of the
present one.

The preamplifier gain is 4.2 at tt_025C_1v80, from a DC sweep of the same kind.

Design failures
---------------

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

Open items
----------

- The rising threshold's sigma is 1.68 mV against the comparator's share of 1.6 mV. With
  the OTA's 1.2 mV it combines to about 2.1 mV, under the specification's 2.5 mV but over
  the 2.0 mV budget. By hand, from the kit's Vth mismatch coefficients, about 1.0 mV
  of it is the input pair and about 1.1 mV the preamplifier loads. Longer loads lower it
  at the cost of delay.
- The delay for a 5 mV step is 1.9 us at tt, 2.35 us at ff_085C_1v98 and 2.7 us at
  ss_085C_1v62 against about 1.5 us. About two thirds of it at tt is the preamplifier's
  recovery from its rest point, 20 mV from the trip. The chain's OUT approaches the trip
  at about 0.75 mV/us rather than in a step.
- Hysteresis at ss_085C_1v62 is 3.29 mV, the least of the corners.
- In the chain, with EN rising with the supply, COMP pulses high for 0.5 us during the
  ramp (see the chain wake above). A 30 us run of the chain deck at ff_085C_1v98 from a
  scratch configuration shows VREF - OUT at 26 mV when COMP rises and up to 45 mV between
  3 and 8 us, so the pulse is a true decision on the OTA's start-up lag, the case of the
  design review's R5. The earlier keeper, gated by VBN, hid it. The qualifier holds its
  counter clear while OTA_RST is high. A hold gated from the preamplifier tail's mirror
  removed the pulse at ff_085C_1v98 only while it was too weak to release drive at that
  corner, so it was not kept.
- Not run: noise, the threshold and false-wake model with the new block
  (``model/characterise.py``), and the chain testbenches other than the two wakes at
  ff_085C_1v98 above.
