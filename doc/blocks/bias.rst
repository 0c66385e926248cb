Bias
====

Design
------

``lesvane_bias`` is an NMOS beta multiplier with a PMOS mirror. MN1, one ``nfet_01v8``
W=1 L=4 unit, is diode-connected and is the VBN line. MN2 is four separate units of the
same size over R1, a ``res_high_po_0p35`` of length 236 (about 230 kohm). MP1, one
``pfet_01v8`` W=2 L=4 unit, is diode-connected and is the VBP line, and MP2 feeds MN1
directly. Both branches carry 250 nA at tt_025C_1v80. The loop holds only gates and wire
on its two nodes, so nothing outside the block can pull current out of it.

- VREF has a branch of its own. MP4, a VBP unit, feeds R2 (``res_high_po_0p35``, length
  450) over MN3, a diode-connected VBN unit, so VREF is one Vgs plus a drop that rises
  with temperature. A 1 pF MIM capacitor (22 by 22 um) filters it.
- MVC, a small NMOS follower from VDD with its gate on VG, catches VREF about one
  threshold below VG when the OTA drags it down at enable (see the design failures). At
  rest it is off and moves VREF by at most 20 uV.
- VG comes from a replica of one detector finger (W=5 L=0.25, bulk on source) at 250 nA
  over one diode-connected tail unit of the detector (W=5 L=20), which is also the
  VBN_DET line. A 2 pF MIM capacitor (32 by 32 um) filters it.
- The start-up is a latch. EN low, or power-up with its two 50 fF capacitors, sets
  ``start`` high, and MSK then pulls VBP down until VBN is high enough for MSB to flip the
  latch. Once flipped the latch holds with no current. MSK is the device whose removal the
  start-up fault models.
- EN low pulls VBN, VBN_DET and VG to VSS and VBP to VDD, which turns off every branch.
  The OTA then ties VS_SIG and VS_REF to VBN_DET and OUT to VREF, so VREF's power-down
  level (0.1 to 0.2 V) is set by the leakage of OUT into R2 and MN3.

BIAS_OK
~~~~~~~

BIAS_OK is a current comparison on the node ``ok_sense``, followed by two kit
``inv_1`` cells.

- The pull-up current is about an eighth of the VBN_DET current (MOC1 and MOC2, two
  W=2 L=20 in series against the W=5 L=20 tail unit). MGD only carries its current once MP3 has charged VG, so this source is zero
  while VG is still rising. It passes through MOR, a cascode with its gate on VREF, which
  starves it while VREF is well below its working level.
- A PMOS mirror (W=1 L=16) turns it into the pull-up, which flows through a replica of
  the OTA's lvt input device (``pfet_01v8_lvt`` W=0.42 L=4, gate on VREF, bulk on its
  source). At about 35 nA this runs at ten times the OTA's input current density, so the
  pull-up only delivers its current when VDD - VREF covers the OTA's input stage with
  some margin (about 80 mV by the weak-inversion law).
- The sink is MOS, one VBN unit over ROS (``res_high_po_0p35``, length 3700, about
  3.6 Mohm). The drop of about 90 mV on ROS compresses its current, which by the
  weak-inversion law grows about a third as fast as the reference. The comparison
  therefore has a fixed crossing, estimated at 60 to 70% of the design current, instead
  of a ratio that holds at any current. At the design current the pull-up is 36 nA and
  the sink 26 nA (tt).
- Once the node flips, MOW connects MOP (``pfet_01v8`` W=0.42 L=2 on VBP) as a second
  pull-up, which takes the node to VDD and holds it there. MOH holds the node low while
  the start-up latch is set, and MDQ while EN is low.

The flip point in current alone was not measured. In every run below, BIAS_OK waited for
VG or for the supply, not for the current, so the reference was already at 63% or more
of its final value when BIAS_OK rose (the least is ff_085C_1v98 on the 1 ms ramp).

Ports
-----

============ ===== ================================================================
Port         Dir   Description
============ ===== ================================================================
VDD, VSS     sup   supply
EN           in    full-swing logic, high enables
VG           out   detector gate bias, gates and capacitors only
VREF         out   reference near 0.75 V, gates and capacitors only
VBN_DET      out   NMOS unit line for the detector tails and the OTA's holds
VBP          out   PMOS unit line, W=2 L=4 at 250 nA
VBN          out   NMOS unit line, W=1 L=4 at 250 nA
BIAS_OK      out   kit inverter output, high once the bias is up
============ ===== ================================================================

Results
-------

All figures are from the schematic (no layout exists for this block). The block decks
are listed in ``bench/block/blocks.toml``, and each corner's figures come from
``signoff sim bench/block/blocks.toml DECK --corner CORNER --samples 0``. The decks set
``reltol=1e-4`` and ``gmin=1e-15`` themselves, below the sign-off configuration's
``gmin=1e-14``. The lines are loaded with 1 pF on VG, 0.5 pF on VREF, 0.2 pF on VBN,
0.3 pF on VBP and 0.1 pF on VBN_DET, and BIAS_OK drives a kit ``inv_1``.

From the EN edge (``bias_startup``, EN rises at 5 us with a 10 ns edge through
1 kohm, values at 95 to 100 us):

============== ======== ======== ======== ======= ======= ======= =========
Corner         MN1 nA   Total nA Down nA  VREF V  VG V    VBN V   VBP V
============== ======== ======== ======== ======= ======= ======= =========
tt_025C_1v80   249      1061     0.006    0.748   1.040   0.637   0.698
ss_n20C_1v62   197      840      0.003    0.767   1.132   0.672   0.455
ff_085C_1v98   328      1400     0.15     0.736   0.939   0.602   0.957
============== ======== ======== ======== ======= ======= ======= =========

The total current is the four unit branches (MN1, MN2, VREF and VG, 250 nA each at tt)
and about 60 nA for BIAS_OK. VBN_DET sits 25 to 33 mV below VBN, because the W=5 L=20
tail unit needs less Vgs than the W=1 L=4 unit at the same current.

Settling is counted from the EN edge to the last moment that the line is outside its
band around its final value. BIAS_OK is counted to VDD/2.

============== ========== ========== ========== =========== ============== =============
Corner         MN1 5% us  VREF 10 uV VG 10 uV   BIAS_OK us  MN1 at BIAS_OK VG at BIAS_OK
                          us         us                     of final       mV
============== ========== ========== ========== =========== ============== =============
tt_025C_1v80   1.3        21.9       23.3       15.1        1.01           -5.2
ss_n20C_1v62   1.5        29.5       31.6       22.6        1.01           -3.7
ff_085C_1v98   1.2        15.7       17.0       9.5         1.01           -7.8
============== ========== ========== ========== =========== ============== =============

BIAS_OK follows the charging of VG and of the tail line behind it, which is the last
condition to be met, and rises when VG is within about 8 mV of its final value. It never
fell once high in any run. The architecture's budget of 10 us for BIAS_OK is missed at
tt and ss (15.1 and 22.6 us), as it was before the VBN_DET reference became a tail unit
(14.2 and 20.2 us). A three-device source (three W=2 L=20 in series) was also tried. It
held BIAS_OK until VG was within 0.4 mV, but took 19.8 and 29.7 us at tt and ss, so the
two-device source was kept. ota_settle holds at every corner (``startup``).

Supply ramps
~~~~~~~~~~~~

``bias_ramp`` ramps VDD from 0 to the corner's supply in 1 ms and
``bias_ramp_fast`` in 10 us, EN tied to VDD through 1 kohm. Settling is counted from
the end of the ramp, where VDD and EN are both up. A line already in its band there
reads zero.

============== ======= ========== ============ =========== ======== ========= =========
Corner         Ramp    VDD at     VDD - VREF   MN1 at      MN1 5%   VREF      VG
                       BIAS_OK V  at BIAS_OK V BIAS_OK     us       10 uV us  10 uV us
============== ======= ========== ============ =========== ======== ========= =========
tt_025C_1v80   1 ms    1.31       0.57         0.96        0        4.9       5.3
ss_n20C_1v62   1 ms    1.50       0.74         1.00        0        5.7       5.9
ff_085C_1v98   1 ms    1.07       0.41         0.63        0        4.1       4.5
tt_025C_1v80   10 us   1.80       1.05         1.02        0.7      19.4      19.9
ss_n20C_1v62   10 us   1.62       0.85         1.02        0.8      28.8      29.0
ff_085C_1v98   10 us   1.98       1.24         1.02        0.6      11.9      12.7
============== ======= ========== ============ =========== ======== ========= =========

On the slow ramp BIAS_OK rises once VDD - VREF covers the lvt replica, which needs
0.41 V at ff and 85 C and 0.74 V at ss and -20 C, as the OTA's input stage does.
At ff the reference is then at 63% of its final value and VG 57 mV short of it, above
the half of the design current that BIAS_OK stands for. The qualifier still counts 50
cycles after BIAS_OK, in which VDD rises by another 0.1 V, and ``idle_slow_ramp``
judges the chain on that ramp.

Mismatch
~~~~~~~~

The same three decks with 30 mismatch samples each at tt_025C_1v80
(``signoff sim bench/block/blocks.toml DECK --corner tt_025C_1v80 --samples 30``), all
samples passing. These runs are from the netlist before the VBN_DET reference became a
tail unit and were not rerun:

========================================= ================= ================= =================
Figure                                    EN edge           10 us ramp        1 ms ramp
========================================= ================= ================= =================
MN1 current, nA                           216 to 295        same              same
Total current, nA                         949 to 1215       same              same
VREF, V                                   0.725 to 0.779
MN1 within 5%, us                         1.2 to 1.5        0.61 to 0.85      0
VREF within 10 uV, us                     19.0 to 22.8      16.6 to 20.5      4.5 to 5.1
VG within 10 uV, us                       19.2 to 23.5      15.8 to 20.2      4.3 to 5.5
BIAS_OK, us from EN                       12.5 to 15.9
MN1 at BIAS_OK, of final                  1.01              1.01              0.95 to 0.97
VDD - VREF at BIAS_OK, V                                    1.02 to 1.07      0.57 to 0.60
Falling edges of BIAS_OK                  0                 0                 0
========================================= ================= ================= =================

Start-up device
~~~~~~~~~~~~~~~

With the start-up fault applied to a copy of the netlist (``tests/faults/startup_open.patch``,
MSK's drain on a net of its own), ``bias_startup.spice`` run to 600 us left MN1 at 4 aA
(tt), 0.07 aA (ss) and 4 aA (ff), the supply at 0.005, 0.001 and 0.16 nA, and BIAS_OK low
throughout, so the multiplier needs its start-up device at every corner.

Whole chain
~~~~~~~~~~~

``signoff sim signoff/lesvane.toml idle --corner tt_025C_1v80 --samples 30`` (VDD ramps in
10 us with EN tied high): wake_count 0 in all 30 samples, watched_us 223 to 227 (OTA_RST
falls 73 to 77 us after the ramp starts), excursion_mv at most 1.42.

``signoff sim signoff/lesvane.toml startup --corner CORNER --samples 0``, and
``signoff sim signoff/lesvane_crossed.toml startup --corner ss_085C_1v62 --samples 0``:

============== ============== ==============
Corner         bias_start_us  ota_settle_us
============== ============== ==============
tt_025C_1v80   13.1           63.0
ss_n20C_1v62   14.5           70.0
ff_085C_1v98   4.5            54.0
ss_085C_1v62   14.7           65.0
============== ============== ==============

These runs have the comparator of the earlier netlist. The deck no longer stops at
ff_085C_1v98. With the three-device BIAS_OK source that was tried, bias_start_us read
19.0, 27.3 and 14.3 us at tt, ss and ff.

Design failures
---------------

- In the idle chain run, mismatch sample 5 at tt and three more of 30 released the OTA
  before the bias was up, and the OTA railed. VREF sat on the MN1 branch. At enable
  the OTA's tail node jumps and its input pair couples VREF up to 1.1 V, and VS_REF,
  which floats while VG is low, follows through Cin. When VBN_DET came up, the detector
  tails (1.5 uA) pulled VS_REF down and took VREF with it through Cin. That starved MN1,
  and the multiplier fell to about 1 nA and took until about 70 us to return. VREF now
  has its own branch and the loop nodes carry gates only. A chain run with seed 5 (its
  draws differ, since the netlist changed) then kept VBN within 25 mV of its final value
  from 8 us on, while VREF was dragged from 1.06 V down to 0.52 V and back.
- BIAS_OK compared a mirrored copy of MN1 with a copy of MN2 units carrying their share
  of R1, close to the multiplier's own comparison. In the chain it rose during the
  overshoot after the kick and stayed high when the current collapsed, because at about
  1 nA its sink could not discharge the node. Its sink now has 3.6 Mohm of degeneration,
  and its pull-up needs VG (through VBN_DET) and VREF (through MOR) to be up.
- The replica device sized at the OTA's own density (W=4.2 L=4) let BIAS_OK rise at
  VDD - VREF = 0.50 V at tt on the 1 ms ramp, and its gate charge put a 30 mV step on
  VREF when the node flipped. At W=0.42 L=4 it needs 0.59 V at tt and 0.74 V at ss, and
  the step is 4.7 mV (tt).
- A hysteresis pull-up of W=1 L=16 on VBP put an 11 mV step on VBP when BIAS_OK rose, and
  MN1 left its 5% band for a moment (settling read 15 to 19 us). With W=0.42 L=2 the
  step on VBP is 1.1 mV and MN1 moves by 1.8% (tt).
- With VREF on its own 250 nA branch, the OTA's coupling at enable dragged VREF to
  -0.1 V at ff_085C_1v98 in the chain, and it took until about 50 us to recover, which
  delayed BIAS_OK and the release (ota_settle_us 82). MVC now catches VREF one threshold
  below VG, and ota_settle_us became 68.
- With 2 pF on VREF the settling at ss_n20C_1v62 was 45.9 us while VREF sat inside the
  loop. With VREF out of the loop, 1 pF is kept for filtering.
- The sense node floated at low supply when neither side conducted. MOH, gated by the
  start-up latch, holds it low until the latch releases.
- When the VBN_DET reference became a W=5 L=20 tail unit, the pull-up source stayed two
  W=1 L=16 units in series, sized against the earlier W=1 L=4 reference. The long unit
  sits at a lower gate voltage for the same current, the pull-up fell below the sink,
  ``ok_sense`` stayed at 0.13 V and BIAS_OK never rose. OTA_RST never fell, and
  ``startup`` read ota_settle_us 140 (the whole run) at tt and ss. A single W=0.63
  L=20 device, an eighth of the tail unit's width, still failed at tt because of the
  narrow-width effect. Three W=2 L=20 in series give about an eighth and BIAS_OK rises
  at every corner.
- With the OTA holding VS_SIG and VS_REF at VSS in power-down, VG still decayed over
  milliseconds through the replica after EN fell, and the detector pairs drew current
  from VDD meanwhile. ``current`` read 94.9 nA in power-down at tt (20 to 50 us after EN
  falls). MDG now pulls VG to VSS with EN low, and the figure is 16.8 nA
  (``signoff sim signoff/lesvane.toml current --corner tt_025C_1v80 --samples 0``,
  schematic, listening current 9.74 uA).

Not run
-------

- The mismatch runs above are from the netlist before the three-device BIAS_OK source
  and before the VBN_DET reference became a tail unit, and were not rerun. The tables
  of the EN edge and the supply ramps were rerun with the present netlist.
- The flip point of BIAS_OK in current alone, with VG and VDD already up.
- Noise on VG and VREF (``.noise``), a supply ramp with EN toggling, and the chain at ss
  and ff with mismatch.
- The 1 ms chain deck (``idle_slow_ramp``).
