Bias
====

Design
------

``lesvane_bias`` is an NMOS beta multiplier with a PMOS mirror. MN1, one ``nfet_01v8``
W=1 L=4 unit, is diode-connected and is the VBN line. MN2 is four separate units of the
same size over R1, a ``res_high_po_0p35`` of length 230 (about 224 kohm). MP1, one
``pfet_01v8`` W=2 L=4 unit, is diode-connected and is the VBP line. Both branches carry
250 nA at tt_025C_1v80.

- VREF is taken from the MN1 branch. MP2 feeds MN1 through R2 (``res_high_po_0p35``,
  length 450), so VREF is one Vgs plus a drop that rises with temperature, and it costs no
  current of its own. A 1 pF MIM capacitor (22 by 22 um) filters it.
- VG comes from a replica of the detector as proposed by its bench: one detector finger
  (W=5 L=0.5, bulk on source) at 250 nA over one diode-connected W=1 L=4 unit. That unit is
  also the VBN_DET line. VG therefore follows the detector's Vgs and its tail's headroom
  over corners. A 2 pF MIM capacitor (32 by 32 um) filters it.
- The start-up is a latch. EN low, or power-up with its two 50 fF capacitors, sets
  ``start`` high, and MSK then pulls VBP down until VBN is high enough for MSB to flip the
  latch. Once flipped the latch holds with no current. MSK is the device whose removal the
  start-up fault models.
- EN low pulls VBN and VBN_DET to VSS and VBP to VDD, which turns off every branch.
- BIAS_OK is a kit ``sky130_fd_sc_hd__buf_1`` on a sense node. A quarter-unit replica of
  the OTA's tail (``pfet_01v8`` W=0.5 L=4 on VBP) in series with its input device at the
  OTA's current density (``pfet_01v8_lvt`` W=8.4 L=4, gate on VREF, bulk on its source)
  pulls the node up. An eighth-unit sink on VBN (W=0.5 L=16) pulls it down, and MOH holds
  it low while the start-up latch is set.

Ports
-----

============ ===== ================================================================
Port         Dir   Description
============ ===== ================================================================
VDD, VSS     sup   supply
EN           in    full-swing logic, high enables
VG           out   detector gate bias, gates and capacitors only
VREF         out   reference near 0.75 V, gates and capacitors only
VBN_DET      out   NMOS unit line for the detector tails
VBP          out   PMOS unit line, W=2 L=4 at 250 nA
VBN          out   NMOS unit line, W=1 L=4 at 250 nA
BIAS_OK      out   kit buffer output
============ ===== ================================================================

Results
-------

All figures are from the schematic (no layout exists for this block), from
``bench/block/bias_startup.spice`` run with ``bench/block/bias_run.sh`` at the three
corners. EN rises at 5 us with a 10 ns edge through 1 kohm. The lines are loaded with
1 pF on VG, 0.5 pF on VREF, 0.2 pF on VBN, 0.3 pF on VBP and 0.1 pF on VBN_DET, which
are estimates of the gates and wiring of the other blocks, and BIAS_OK drives a kit
``inv_1``.

============== ======== ======== ======== ======= ======= ======= =========
Corner         MN1 nA   Total nA Down nA  VREF V  VG V    VBN V   VBP V
============== ======== ======== ======== ======= ======= ======= =========
tt_025C_1v80   256      809      0.03     0.753   1.153   0.639   0.696
ss_n20C_1v62   203      640      0.03     0.771   1.238   0.673   0.453
ff_085C_1v98   338      1067     0.16     0.743   1.059   0.605   0.954
============== ======== ======== ======== ======= ======= ======= =========

VBN_DET equals VBN to within 0.5 mV at each corner. The total current is MN1's branch,
MN2's branch, the VG replica and the BIAS_OK replica, so it follows the beta multiplier,
which runs from -21% to +32% of its typical value.

Start-up times are counted from the EN edge to the last moment that the line leaves its
band around its value at 95 to 100 us. BIAS_OK is counted to VDD/2.

============== ================= ================ ============== =============
Corner         MN1 within 5% us  VREF 10 uV us    VG 10 uV us    BIAS_OK us
============== ================= ================ ============== =============
tt_025C_1v80   9.5               27.4             25.9           0.41
ss_n20C_1v62   10.0              29.7             28.3           1.68
ff_085C_1v98   8.3               24.2             22.8           0.28
============== ================= ================ ============== =============

With MSK removed from a copy of the netlist, the same deck run to 600 us left MN1 at
0.2 fA (tt), 0.003 fA (ss) and 18 fA (ff), the supply at 0.02 to 0.13 nA, and BIAS_OK low
throughout, so the multiplier needs its start-up device at every corner.

BIAS_OK against a slow supply
-----------------------------

``bench/block/bias_ramp.spice`` ramps VDD from 0 to the corner's supply in 1 ms with EN
tied to VDD. BIAS_OK is taken as high once it exceeds half the supply, above 0.8 V of
supply.

============== ================= ==================== ========================
Corner         VDD at BIAS_OK V  VDD - VREF then V    MN1, fraction of final
============== ================= ==================== ========================
tt_025C_1v80   0.95              0.48                 0.027
ss_n20C_1v62   1.06              0.50                 0.060
ff_085C_1v98   0.81              0.44                 0.013
============== ================= ==================== ========================

This does not meet the requirement. BIAS_OK must stay low until the reference exceeds
half its design value and the supply gives the OTA at least 0.8 V above VREF, and here it
rises with a few percent of the current and about 0.45 V of headroom. Two causes were
found:

- The sense node compares a mirrored current with another mirrored current, 2 to 1, so
  the comparison holds at any current once the loop has left its zero state. It has no
  fixed current to compare against, and the start-up latch releases as soon as VBN beats
  its weak pull-up, which at low supply is almost at once.
- At the low currents of a slow ramp the lvt replica conducts with a few hundred mV, far
  less than the OTA needs.

The intended fix, not yet built, is a sink whose current grows more slowly than the
reference (a degenerated replica of MN2, or a device gated from a stacked-diode node), so
that the node flips near half the design current, and a replica device sized so that it
needs the OTA's full 0.8 V at the design current. Until then the qualifier can be
released early on a slow supply ramp.

Design failures
---------------

- With 2 pF on VREF the settling at ss_n20C_1v62 was 45.9 us, just over the 45 us limit,
  because the capacitor sits inside the multiplier's loop on the MN1 branch. A 1 pF
  capacitor brought it to 29.7 us and also shortened the current's settling.
- The BIAS_OK sense node floated at low supply when neither its source nor its sink
  conducted, and the buffer output followed whatever it drifted to. MOH, gated by the
  start-up latch, now holds it low until the latch releases. The remaining failure is the
  one in the previous section.

What was not run: noise on VG and VREF (``.noise``), mismatch of VREF and of the line
currents, a supply ramp with EN toggling, and the block inside the full chain.
