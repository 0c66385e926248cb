Comparator
==========

Design
------

``lesvane_comparator`` has three stages. A preamplifier turns the input difference into a
difference of two PMOS diode voltages, a hysteresis stage with a cross-coupled NMOS load
makes the decision, and an output stage drives COMP to the rails.

- The preamplifier tail is one VBN unit (250 nA). The input pair is built of separate
  ``nfet_01v8`` units of W=4 L=2, five on INP (VREF) against eight on INN (OUT), in weak
  inversion. At equal currents the pair is balanced when INP - INN is about 18 mV, the
  centre of the hysteresis window.
- The preamplifier loads are two ``pfet_01v8`` W=0.5 L=20 diodes a side, in strong
  inversion. The gain from the pair to these nodes is about 3.6, so the next stage's
  offset is divided by it.
- The hysteresis stage is a PMOS pair (four W=4 L=1 units a side) on two VBP units
  (500 nA). Its load is two diode-connected and two cross-coupled ``nfet_01v8`` W=1 L=4
  units a side, plus one W=0.42 L=8 device on each cross-coupled side. That extra device
  gives the cross-coupled side about a tenth more current than the diode side, which sets
  the hysteresis.
- The output stage is an NMOS (two W=1 L=1) against one VBP unit, followed by a CMOS
  inverter. At rest the NMOS is off and its node is held high at no current. A weak PMOS
  pull-up gated by VBN (two W=0.5 L=20 in series) holds that node high when VBN is at VSS,
  so COMP is low in power-down and while the bias comes up.

The two-stage form was chosen over a single pair with a cross-coupled PMOS load (see the
design failures below).

Ports
-----

================ ===== ==============================================================
Port             Dir   Description
================ ===== ==============================================================
VDD, VSS         sup   supply
INP              in    VREF
INN              in    the OTA's OUT, about 174 fF at tt_025C_1v80
VBP, VBN         in    bias lines, two VBP units and one VBN unit, plus one VBP unit
                       in the output stage
COMP             out   high when VREF - OUT exceeds the rising threshold, drives one
                       ``sky130_fd_sc_hd__inv_1``
================ ===== ==============================================================

Results
-------

All figures below are from the schematic (no layout exists for this block). The decks
are listed in ``bench/block/blocks.toml``, and each corner's figures come from
``signoff sim bench/block/blocks.toml DECK --corner CORNER --samples 0``, with
``reltol=1e-4``, ``gmin=1e-14`` and ``rshunt=1e14`` as in the sign-off configuration.
COMP drives a kit ``inv_1`` in every deck, and both inputs are fed through 10 kohm.

Thresholds are VREF - OUT at which COMP crosses VDD/2 while OUT ramps at 2 mV/ms, first
down and then back up. The first three columns use a bench-side bias stub (one
diode-connected unit on each line at a fixed 250 nA, ``comparator_threshold``). The last
two use the bias block's own lines, whose current follows the beta multiplier
(``comparator_bias``).

============== ========== ========== ========== ============= ===========
Corner         Rising mV  Falling mV Hyst. mV   Rising, bias  Hyst., bias
============== ========== ========== ========== ============= ===========
tt_025C_1v80   19.9       16.5       3.4        19.9          3.3
ss_n20C_1v62   16.9       14.6       2.3        16.9          2.6
ff_085C_1v98   23.8       19.4       4.3        23.7          3.8
============== ========== ========== ========== ============= ===========

The threshold is not flat over temperature. From ss at -20 C to ff at 85 C it rises by
about 40%, close to proportional to absolute temperature. A sweep of the pair's unit size
and current (W=4 L=1 to W=0.42 L=16, 40 to 400 nA a side, bias current proportional to
temperature over the poly resistor) gave the same 33 to 40% rise every time. The ratio
offset scales with n UT times a factor that grows with the inversion level, and every
current that the beta multiplier can supply rises with temperature, so the inversion
level does not fall fast enough to cancel UT. Only a current falling about as 1/T in
strong inversion came out flat, which this bias does not provide. The threshold therefore
adds about 0.8 dB to the detector's own loss at 85 C, as for a weak-inversion pair.

The ramp stands in for a DC sweep because signoff runs ngspice in its HSPICE mode, in
which a DC sweep solves every point from scratch and loses the state of the hysteresis
stage. Under signoff the DC sweep read a hysteresis of -3.05 mV at tt_025C_1v80. The
same sweep run with ``ngspice -b`` on the deck's earlier form, with the kit's ``tt``
section and ngspice's default options, gave 19.875 and 16.575 mV in 0.05 mV steps, so
the ramp reads the window about 0.045 mV wider on each side.

Mismatch, 30 samples at tt_025C_1v80 (``signoff sim bench/block/blocks.toml
comparator_threshold --corner tt_025C_1v80 --samples 30``):

================== ========= ========= ========= =========
Figure             Mean      Sigma     Min       Max
================== ========= ========= ========= =========
rising threshold   19.85 mV  1.34 mV   17.72 mV  22.77 mV
falling threshold  16.45 mV  1.26 mV   14.02 mV  18.77 mV
hysteresis         3.40 mV   0.94 mV   1.05 mV   5.08 mV
================== ========= ========= ========= =========

Delay from the moment OUT passes a threshold to COMP crossing VDD/2, with OUT stepped
from rest to 5 mV past the rising threshold and then to 5 mV past the falling one
(100 ns edges, ``comparator_delay``). The current and input columns are from
``comparator_threshold``.

============== ========== ========== ============ ============ ===========
Corner         Rise us    Fall us    Rest nA      Tripped nA   Input fF
============== ========== ========== ============ ============ ===========
tt_025C_1v80   1.06       0.94       735          1012         174
ss_n20C_1v62   0.97       0.86       729          981          193
ff_085C_1v98   1.18       0.98       739          1115         167
============== ========== ========== ============ ============ ===========

The current columns are with the 250 nA stub, so they do not include the bias spread.
With the supply on and VBN at VSS and VBP at VDD, the block draws 0.003 nA at tt, 0.002 nA
at ss and 0.082 nA at ff, and COMP stays at VSS. While the stub currents ramp up over
5 us, COMP stays below 1 uV (``comparator_powerup``). The earlier figures of 0.045, 0.036
and 0.13 nA were mostly gmin: signoff's ``run.sp`` for tt with ``gmin=1e-12``, run with
``ngspice -b``, reads 0.047 nA.

Design failures
---------------

- A single pair with a diode and cross-coupled PMOS load took 8.5 us for a 5 mV step at
  tt. The side that is off sits near VDD and must fall by about a PMOS threshold (1 V)
  before the feedback acts, on several hundred fF of load gates, with a few tens of nA of
  overdrive current. The load could not be made small enough for speed and still meet the
  offset, and the PMOS diode drop (1.18 V at ss, -20 C) left the NMOS pair almost no
  headroom. The fix was the preamplifier, which keeps the large, well-matched devices on
  low-impedance nodes, and a hysteresis stage with small NMOS loads whose off side only has
  to rise by one NMOS Vgs.
- With a single VBP unit in the hysteresis stage the delay was 1.6 to 2.0 us. A second unit
  brought it to about 1 us.
- A hysteresis ratio from whole load units would need about 20 against 21 units. The
  extra narrow long device gives the small ratio instead, and its systematic error moves
  only the hysteresis.
- The first power-down pull-down was an NMOS gated by VBP. At ff VBP sits near 1 V, so the
  pull-down held COMP at 0.4 V when it should have been high. The weak pull-up gated by VBN
  replaced it. It carries no current at rest and at most a few tens of nA at ff when COMP
  is high.
- ``nfet_01v8`` W=0.42 L=20 fails the model's parameter check at ss, -20 C (negative
  Pclm). No device in the block uses that size.
- On the bias block's own lines at ff_085C_1v98 (``comparator_bias``), COMP changed state
  35 times over 33 us at the rising trip while OUT ramped at 2 mV/ms, and 3 times at the
  falling trip. Each decision moved VREF, which is the comparator's INP, by up to 10 mV
  and VBN by up to 35 mV. The deck leaves VBN and VBP unloaded and VREF with only the bias
  block's own filter. With 0.2 pF on VBN, 0.3 pF on VBP and 0.5 pF on VREF added to
  signoff's ``run.sp`` (``ngspice -b``), one extra pulse was left at the rising trip and
  none at the falling one. Not fixed yet. In the chain the lines also carry the OTA's
  gates, and the qualifier needs eight consecutive high samples at 1 MHz. The deck takes
  the first rise, and the first fall after the ramp turns.

What was not run: noise, the comparator inside the full chain, and a supply ramp with the
bias block.
