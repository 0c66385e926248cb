OTA (lesvane_ota)
=================

Design
------

The OTA is a Harrison capacitive-feedback amplifier around a single-ended
folded cascode with a PMOS input pair. VS_SIG reaches the inverting input (INN)
through 100 MIM units and VS_REF reaches the non-inverting input (INP) through
another 100. Each input has one unit of the same MIM as feedback capacitor, a
pseudo-resistor stack and a reset switch, to OUT on the INN side and to VREF on
the INP side. In band, OUT = VREF - 100 (dVS_SIG - dVS_REF). At DC the
pseudo-resistors close the loop, so OUT rests at VREF plus the input offset.

The netlist holds three subcircuits that ``lesvane_ota`` joins:
``lesvane_ota_amplifier`` (the OTA with its own cascode bias),
``lesvane_ota_feedback`` (capacitors, pseudo-resistors, replica, switches and
load) and ``lesvane_ota_hold`` (the power-down and start-up holds). The
loop-gain bench breaks the loop between the first two at OUT, so nothing is
added to the cell to measure it.

The pseudo-resistors take their gate from a diode-connected replica of 40
units. Their conductance is N K UT / I for the replica current I, so the
high-pass corner is f = I/(2 pi N K UT Cf). The replica current is the Vgs of
a VBN-sized unit over a 3 Mohm poly resistor (about 210 nA at tt), divided by
64. A beta-multiplier current rises with temperature and with a low sheet
resistance, and the corner at a fixed current rises at ff as well (the MIM
and the pseudo-resistor devices), so the unit current divided down gave a
2.3:1 spread between ss_n20C_1v62 and ff_085C_1v98. A Vgs falls with
temperature and at ff, which brings the spread at the three corners down to
1.5:1.

In power-down the detector's tails are off and the amplifier is unbiased, so
without holds VS_SIG, VS_REF, INN and OUT float towards the rails through
leakage. ``lesvane_ota_hold`` defines them:

- While EN is low, OUT is tied to VREF. INN follows through the closed reset
  switch and INP sits on VREF, so both inputs start from VREF's power-down
  level (0.1 to 0.2 V, from the leakage of OUT into the VREF branch).
- VS_SIG and VS_REF are tied to VBN_DET while HOLD is high. HOLD is high while
  EN is low and then until the detector's tail line carries about a tenth of
  its working current. The sense device is a tail unit's W/L on VBN_DET
  against a tenth of a VBP unit, so the decision takes no latch and every
  operating point with the bias up has HOLD low. VBN_DET is the level that
  VS_SIG and VS_REF settle to once the tails run, and its tail gates (about
  1200 um2) stand behind each Cin array at the enable edge.
- The Vgs loop of the replica current is held off while EN is low, because
  leakage would otherwise start it with no bias.

At the enable edge the start-up kick pulls VBP far down and the tail lifts
TAIL to VDD, which couples into INN and INP through the input devices' bulk
(about 6.6 pF each). The inputs now start near VSS, so that swing stays inside
the rails.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Use
   * - VDD, VSS
     - supply, 1.62 to 1.98 V
   * - VS_SIG, VS_REF
     - detector outputs, AC-coupled through 5.3 pF each
   * - VREF
     - input common mode and rest level of OUT, 0.7 to 0.8 V
   * - OTA_RST
     - high closes both reset switches (OTA buffers VREF)
   * - OTA_FAST
     - high moves both pseudo-resistors to the fast corner
   * - VBP, VBN
     - bias unit lines; VBP at VDD and VBN at VSS power the block down
   * - VBN_DET
     - detector tail line, which VS_SIG and VS_REF are held to in power-down and start-up
   * - EN
     - full-swing enable, low holds OUT on VREF
   * - OUT
     - to the comparator's INN

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Tail
     - 12 VBP units, 3.0 uA
     - 1.5 uA per input side in weak inversion
   * - Input pair
     - pfet_01v8_lvt, 4 x W=50 L=4 per side (800 um2), bulk on the tail
     - regular pfet needs about 1.1 V of VSG at ss and -20 C, more than the
       0.8 V that VREF leaves. The lvt device has Avt of 10.9 mV um, so 800 um2
       is needed for 0.55 mV of pair mismatch. L=4 halves the output
       conductance of L=2 and brings the gain over 80 dB.
   * - Folding sinks
     - 7 x nfet W=2 L=20 per side, from one VBP unit into a local diode,
       40 kohm (res_high_po_0p35, L=40) under each side
     - bias-line units (W=1 L=4) at gm/Id of 17/V added about 1.4 mV of offset
       and most of the noise. The long local devices and the 0.1 V of
       degeneration lower both. The diode has seven 40 kohm segments in series,
       so the ratio stays 1:7.
   * - NMOS cascodes
     - W=4 L=6
     - intrinsic gain near 290 at 250 nA, L=1 gave 150
   * - PMOS mirror
     - pfet_01v8_lvt W=1 L=8, low-voltage cascode W=4 L=4
     - W=2 L=16 put the mirror pole near 400 kHz and cost 13 degrees in the
       reset loop at ff. Regular pfet left 60 mV on the mirror-side NMOS
       cascode at ss and -20 C.
   * - Cascode bias
     - one VBP unit into a cascode copy over two long feet (W=0.42 L=16 and
       L=12); one VBN unit from a cascode copy under a W=0.42 L=9 head
     - folding nodes sit at 0.31 to 0.34 V and every saturated device keeps
       at least 66 mV over VDsat from ss -20 C to ff 85 C, VREF 0.7 to 0.8 V
   * - Cin, Cf
     - cap_mim_m3_1 5 x 5 um (53 fF); 100 units for each Cin, 1 for each Cf
     - gain of exactly 100 from identical units
   * - Load
     - cap_mim_m3_1 26 x 26 um (1.36 pF) plus the comparator input (about 0.17 pF) and wire
     - low-pass corner near 20 kHz at tt. 26 um rather than 25.4 um keeps the
       noise at ff inside 1.5 mV with the lower high-pass corner there
   * - Pseudo-resistors
     - 8 x pfet_01v8_lvt W=0.42 L=2 in series per side, wells on VDD
     - about 3 Gohm at 1 kHz. Eight in series keep each device under 32 mV
       when OUT falls 0.25 V.
   * - Replica
     - 40 units of the same device, diode-connected from VREF, 2 of them
       always on and 38 switched in with OTA_FAST low (nfet W=0.42 L=0.5 in
       their drains, gate from a kit inverter)
     - the stack's conductance is N K UT / I, so the corner follows the bias
       current over temperature and not the threshold. The width ratio 40/2
       sets the fast corner.
   * - Replica current
     - Vgs of an nfet W=1 L=4 fed by one VBP unit, over 3 Mohm
       (8 x res_high_po_0p35 L=375), through an nfet_01v8_lvt W=4 L=1
       follower, divided by 8 (pfet_01v8_lvt W=2 L=4) and by 8 again
       (nfet W=1 L=4), 3.5 nA at tt, about 500 nA in all
     - the Vgs falls with temperature and at ff and offsets the rise of the
       corner there. Regular devices in the follower and the first mirror
       left the feed without headroom at ss and -20 C.
   * - Hold switches
     - nfet_01v8_lvt W=1 L=0.15, VS_SIG and VS_REF to VBN_DET, OUT to VREF
     - same device as the reset switches, on at VDD - 0.75 V of gate drive at
       ss
   * - Tail sense
     - nfet W=1 L=4 on VBN_DET against pfet W=0.42 L=8 on VBP, pfet W=0.42
       L=0.5 on EN
     - the tail's W/L against a tenth of a VBP unit's W/L (less after the
       narrow-width effect) releases the hold at about a tenth of the tails'
       current. It draws at most that tenth of a unit once released
   * - Reset switches
     - nfet_01v8_lvt W=1 L=0.15, one per side
     - about 10 kohm at ss and -20 C

Results
-------

All figures are from the schematic with estimated wire loads (the detector
core extracted where the chain is simulated). The chain-level figures come
from the decks of ``signoff/lesvane.toml`` with the real bias block, run as
``signoff sim signoff/lesvane.toml BENCH --corner CORNER --samples 0``. The
crossed corners were run with the same decks, models and options through a
scratch configuration that adds the ss_085C_1v62 and ff_n20C_1v98 corners of
``signoff/lesvane_crossed.toml``. ota_settle at ss_085C_1v62 is from
``signoff sim signoff/lesvane_crossed.toml startup --corner ss_085C_1v62
--samples 0``.

.. list-table:: Chain-level figures (schematic)
   :header-rows: 1

   * - Figure
     - tt 25 C 1.8 V
     - ss -20 C 1.62 V
     - ff 85 C 1.98 V
     - ss 85 C 1.62 V
     - ff -20 C 1.98 V
     - Bench
   * - High-pass corner, OTA_FAST low
     - 856 Hz
     - 695 Hz
     - 1055 Hz
     - 593 Hz
     - 1241 Hz
     - ota_loop
   * - Low-pass corner
     - 19.8 kHz
     - 16.2 kHz
     - 24.2 kHz
     - 16.9 kHz
     - 24.2 kHz
     - ota_loop
   * - Mid-band gain (peak)
     - 40.0 dB
     - 40.0 dB
     - 40.1 dB
     - 40.0 dB
     - 40.0 dB
     - ota_loop
   * - Phase margin, amplifying / reset loop
     - 87.6 / 88.5 deg
     - 87.7 / 89.0 deg
     - 87.4 / 85.7 deg
     - 88.2 deg (lower of the two)
     - 86.3 deg (lower of the two)
     - ota_loop
   * - Loop crossover, amplifying / reset
     - 18.8 / 479 kHz
     - 15.4 / 375 kHz
     - 22.9 / 614 kHz
     -
     -
     - ota_loop
   * - Noise at OUT, 0.1 to 100 kHz
     - 1.263 mV
     - 1.093 mV
     - 1.481 mV
     - 1.376 mV
     - 1.173 mV
     - noise
   * - OUT within 2 mV of rest, from EN
     - 69.0 us
     - 78.0 us
     - 64.0 us
     - 75.0 us
     - 65.0 us
     - startup

The block decks under ``bench/block/`` hold the OTA on a bias stub (250 nA per
unit at every corner) and VREF at 0.75 V, so that the figures are the OTA's
own. They were run as ``signoff sim bench/block/blocks.toml DECK --corner
CORNER --samples 0``.

.. list-table:: Block figures on the bias stub (schematic)
   :header-rows: 1

   * - Figure
     - tt 25 C 1.8 V
     - ss -20 C 1.62 V
     - ff 85 C 1.98 V
     - Deck
   * - Open-loop gain
     - 89.8 dB
     - 89.8 dB
     - 89.5 dB
     - ota_open_loop
   * - High-pass corner, OTA_FAST low
     - 861 Hz
     - 712 Hz
     - 1025 Hz
     - ota_band
   * - Lower -3 dB point, OTA_FAST high
     - 10.6 kHz
     - 8.7 kHz
     - 11.9 kHz
     - ota_band
   * - Step at OUT, OTA_RST falling
     - 0.45 mV
     - 0.29 mV
     - 0.71 mV
     - ota_release
   * - Step at OUT, OTA_FAST falling
     - 0.15 mV
     - 0.10 mV
     - 0.27 mV
     - ota_release
   * - Drift after release, input-referred
     - 0.52 uV
     - 0.35 uV
     - 0.74 uV
     - ota_release
   * - Output noise, 0.1 Hz to 100 kHz
     - 0.98 mV
     - 0.80 mV
     - 1.23 mV
     - ota_noise
   * - Supply current
     - 4.79 uA
     - 4.78 uA
     - 4.80 uA
     - ota_band
   * - Current from VREF
     - 3.5 nA
     - 3.3 nA
     - 3.8 nA
     - ota_band
   * - Supply current, powered down
     - 0.01 nA
     - 0.004 nA
     - 0.88 nA
     - ota_band

With OTA_FAST high the pseudo-resistors are 20 times smaller, so their pole
moves from about 0.86 kHz to about 17 kHz at tt. It then sits on the low-pass
pole, which is why the lower -3 dB point of the fast band reads near 11 kHz.
The time constant that clears the sampled kT/C charge scales with that pole
(8.4 us at tt with the earlier 0.94 kHz corner, so about 9 us now), and 25 us
of fast phase leaves about 7% of it.

The release step is the channel charge of the INN-side switch landing on OUT.
It recovers within the amplifying loop's 8 us. The same charge on both inputs
is common mode (about 160 uV at INN and INP at ff) and leaves no lasting step. The
step did not change by more than 0.05 mV when the VREF stub was varied from
1 kohm to 100 kohm and from 2 pF to 20 pF (earlier netlist, not rerun). The
OTA_FAST step is the pseudo-resistor gate moving about 110 mV, which couples
equally to both inputs.

The noise figures are estimates from .noise. At ff the chain's noise is 1.3%
inside the 1.5 mV limit. The lower high-pass corner at ff adds about 0.005 mV
there, and the larger load capacitor takes about 0.02 mV off. The block figure
has the bench resistors noiseless. At tt the input pair gives 0.59 mV, the fold
sinks 0.54 mV, their degeneration resistors 0.38 mV, the pseudo-resistors
0.37 mV and the PMOS mirror 0.19 mV (both sides in each case, earlier netlist).

The whole macro draws 9.74 uA listening and 16.8 nA in power-down at tt
(``signoff sim signoff/lesvane.toml current --corner tt_025C_1v80 --samples 0``,
schematic, synthesised qualifier). ``wake_en`` at ff_085C_1v98 woke 21.0 us after
burst start with 30.3 mV of baseband and read rail_excursion_v 6.0 mV
(``signoff sim signoff/lesvane.toml wake_en --corner ff_085C_1v98 --samples 0``,
schematic). That run came before VG was pulled down in power-down, which acts only
with EN low.

Enable edge and supply ramp
---------------------------

``bench/block/en_edge.spice`` runs the chain of ``bench/chain.spice`` with the
silent front end, the supply up from time zero and a bare EN edge at 5 us, for
30 us. It prints ``rail_excursion_v``, the furthest that VS_SIG, VS_REF, INN,
INP, OUT or VREF passes above VDD or below VSS, and zero when all stay inside.
``wake_en`` prints the same figure over its whole run and holds it to 0.3 V
(``en_edge_rails``). Runs: ``signoff sim bench/block/blocks.toml en_edge
--corner CORNER --samples 0``, the crossed corners through the scratch
configuration above, and the supply ramp with ``--at supply_start=0 --at t_en=0
--at t_ramp=10u --at t_en_rise=10u`` (EN rising with VDD over 10 us).

.. list-table:: Worst excursion past a rail (schematic)
   :header-rows: 1

   * - Case
     - tt 25 C
     - ss -20 C
     - ff 85 C
     - ss 85 C
     - ff -20 C
   * - EN edge at 5 us, before the holds
     -
     -
     - 0.907 V (INN)
     -
     -
   * - EN edge at 5 us
     - 5.4 mV
     - 4.5 mV
     - 5.8 mV
     - 4.0 mV
     - 6.6 mV
   * - EN with a 10 us supply ramp
     - 0
     - 0
     - 0
     - 0
     -

Every remaining excursion is VS_SIG or VS_REF, held to VBN_DET, dipping a few
millivolts below VSS, far from any junction's turn-on. No node comes closer
than 0.71 V to VDD (VREF at ss_n20C_1v62). At ff_085C_1v98
the EN edge was also placed at ten times spread over one clock period
(``--at t_en=5.0u`` to ``5.9u`` in steps of 0.1 us). The excursion was 5.6 to
5.8 mV at each, and no run stopped on its time step. A scratch copy of the
chain with EN falling at 60 us (supply up) read 5.8 mV at ff_085C_1v98 and
4.3 mV at ss_085C_1v62 over the whole run, against 5.8 and 4.0 mV for the
rising edge alone.

Offset
------

``bench/block/ota_offset.spice`` prints OUT - VREF at DC in the amplifying
configuration, which equals the input offset. It was run at tt_mm with seeds 1
to 30.

.. list-table::
   :header-rows: 1

   * - ngspice gmin
     - Mean
     - Sigma
     - Range
   * - default, 1e-12 S
     - -0.74 mV
     - 5.28 mV
     - -12.4 to 6.8 mV
   * - 1e-15 S
     - -0.11 mV
     - 0.68 mV
     - -1.48 to 0.97 mV

With the default gmin the specification's 1.2 mV is missed. ngspice puts gmin
across every junction. The pseudo-resistors' junctions sit about 1 V below
their VDD well, so each stack carries about 8 pA that no real junction at 25 C
would carry (a few fA). Through a stack of 3 to 4.5 Gohm with about 16%
mismatch between the two sides, this reads as several mV at OUT. With gmin at
1e-15 S the same thirty samples give 0.68 mV, and the loop and band figures do
not move (ff: 80.2 deg, 1109 Hz, 20.1 kHz). The sign-off configuration sets 1e-14 (see below).

Design failures met
-------------------

- With the holds in place, ``ota_loop`` at ss_n20C_1v62 read a pass band of 14.8 dB
  (``signoff sim signoff/lesvane.toml ota_loop --corner ss_n20C_1v62 --samples 0``,
  with "Dynamic gmin stepping failed" in its log). The testbench fed the OTA's inputs
  from 0.4 V through 24 kohm, below VBN_DET. A closed hold then pulled VBN_DET down
  towards 0.4 V, the tail sense read the tail line as off and kept the hold closed, so
  the operating point settled with the inputs tied. At 0.62 V the same happened with
  28.7 dB. The detector's own sources sit above VBN_DET at every corner, where a closed
  hold lifts VBN_DET and opens itself, so the testbench now feeds 0.66 V, and the band
  reads 40.0 dB at the three corners.
- A regular pfet input pair needs 1.0 V of VSG at tt and 1.1 V at ss and
  -20 C, which VDD - VREF = 0.8 V cannot hold. The pair is lvt, with its bulk
  on the tail.
- A 100 um2 lvt pair gave 1.5 mV of pair mismatch, and bias-line units as fold
  sinks gave another 1.4 mV, input-referred. The pair grew to 800 um2 per side
  and the sinks became long local devices.
- The reset loop had 38 deg at ss and -20 C. The 0.42 um NMOS reset switch
  is 527 kohm there (narrow-width effect), which put a pole near 70 kHz
  with 7 pF at INN. A 1 um lvt switch is 10 kohm, and the margin became
  88 deg.
- The open-loop gain read 64 dB with a 1 GH DC inductor, which loaded the
  output at 0.01 Hz. With 1e15 H the first cut read 78 dB. Input L=4, sinks
  L=20 and cascodes L=6 brought it to 86 dB, and the sink degeneration to
  90 dB.
- A W=2 L=16 lvt mirror put its pole near 400 kHz and left 67 deg in the
  reset loop at ff. W=1 L=8 gives 80 deg.
- The output noise was 1.32 mV at tt and 1.58 mV at ff, mostly the fold sinks'
  channel noise. 0.1 V of degeneration under each side brought it to 0.98 and
  1.23 mV. The folding nodes moved up by the same 0.1 V through a second foot
  device in the NMOS cascode bias.
- Pseudo-resistor wells on VREF would remove the gmin current. With the replica
  then at VSG = VSD of about 5 mV at ff and 85 C, it is far from saturation and
  the high-pass corner went to 5.2 kHz. The wells stay on VDD.
- With the replica current divided down from a VBN unit, the high-pass corner
  read 944, 632 and 1433 Hz at tt, ss -20 C and ff 85 C (``ota_loop``). An
  ideal fixed replica current gave 947, 836 and 1062 Hz, so the corner at a
  fixed current already spreads 1.42:1 from ss to ff, and the unit current
  added 1.36:1 from its resistor and 1.33:1 from temperature. Longer
  pseudo-resistor and replica devices (L=6) widened the spread to 663 to
  1558 Hz. A Vgs over a poly resistor as the replica current gives 856, 695 and
  1055 Hz.
- In the first form of that Vgs cell the follower was a regular W=1 L=4 device
  and the first mirror regular pfet. At ss and -20 C the feed ran out of
  headroom (its drain at VDD), the reference device starved and the corner
  read 663 Hz. A wide lvt follower and an lvt mirror hold the feed in
  saturation with 0.37 V to spare.
- The Vgs cell has no current source of its own in power-down, but leakage
  charged its feed node and started the loop through the resistor. ota_band
  read 6 nA in power-down at ss and -20 C. A switch on EN_B now holds the feed
  node at VSS.
- With the lower corner at ff the chain's noise read 1.502 mV there. The load
  capacitor grew from 25.4 to 26 um, which takes the low-pass corner from
  20.7 to 19.8 kHz at tt and the noise at ff to 1.481 mV.
- At a bare EN edge with the supply up, INN reached 0.91 V above VDD and
  VS_SIG 0.55 V above it at ff and 85 C (``en_edge``). In power-down INN and
  OUT floated at VDD and VS_SIG at 1.95 V, and at the edge the tail lifted TAIL
  from 0.05 V to VDD. The holds of ``lesvane_ota_hold`` define these nodes, and
  the excursion is now 5.8 mV.
- An RC of about 0.4 us (two 200 um res_high_po_0p35 and 1 pF of MIM to VDD) on
  the tail's gate line held the tail off through the kick, but after the kick
  the capacitor drove its charge back into VBP. The beta multiplier stayed
  near zero current with VBP at 1.4 V at ff, and no bias came up within 30 us.
  The filter was removed. A kick device four times longer (L=8) moved VBP's
  lowest point from 0.36 to 0.58 V at ff, but TAIL still reached VDD, because
  the fold nodes have no sink current yet, and the excursion did not change.
  The kick was left as it was.
- A first form of the hold released VS_SIG and VS_REF on BIAS_OK. In the
  ``ota_loop`` and ``noise`` decks BIAS_OK solves low at the operating point,
  so the holds closed and the pass band read 12 dB. The tail sense decides
  from the level of VBN_DET and has a single operating point.

Bias needs
----------

- VREF between 0.70 and 0.80 V at every corner. The figures above hold over this
  range (headroom checked at VREF = 0.7 and 0.8 V).
- VREF sources 3.3 to 3.8 nA into the replica in both modes. It changes by
  under 0.3 nA when OTA_FAST switches.
- Units: 12 VBP (tail), 3 VBP (sink reference and two cascode biases),
  1 VBP (replica current feed), a tenth of a VBP unit (tail sense), 1 VBN
  (PMOS cascode bias). The block draws 4.8 uA from VDD at 250 nA per unit.
- VBN_DET drives the gates of the tail sense and, until it is released, the two
  detector holds. The bias block pulls it to VSS in power-down.
- The replica current depends on the VBP unit only through the Vgs of one
  device, so the high-pass corner moves by a few percent with the unit current.

Not run
-------

- No extracted layout; the schematic carries estimated wire loads.
- The bias stub holds 250 nA per unit at every corner. The -40% and +40% cases
  were not run.
- The release and OTA_FAST steps and the drift were run without mismatch.
- The gmin comparison of the offset table, the VREF stub sweep and the noise
  split by device are from the netlist before the holds and the Vgs replica
  current, and were not rerun. The holds are off at rest and the replica
  current is common to both sides.
- The high-pass corner at the crossed corners is 593 Hz (ss_085C_1v62) and
  1241 Hz (ff_n20C_1v98), outside 0.6 to 1.1 kHz. The spread from ss to ff at
  one temperature (1.42:1 at a fixed current, 1.8:1 in all) comes from the
  MIM, the resistor and the pseudo-resistor devices together, and a Vgs
  correction can only trade it against temperature.
- The hold and the Vgs cell were not run with mismatch.
- The sign-off configuration sets ``gmin=1e-14``. With it the 30 samples of
  ``bench/block/ota_offset.spice`` gave 0.66 mV of output offset sigma (range
  -1.69 to 0.94 mV) on the present netlist (``signoff sim
  bench/block/blocks.toml ota_offset --corner tt_025C_1v80 --samples 30``,
  schematic). ngspice's default of 1e-12 gives 5.3 mV (see the design notes).
