Detector and front end
======================

The detector is a source-coupled pair of low-threshold NMOS fingers in weak inversion. Its gates take RFP and RFN, and its common source is VS_SIG. A dummy pair of the same devices, with both gates on VG, gives VS_REF. Each pair sits in isolated p-well over deep n-well with the well tied to its common source, so the source moves by v^2/(16 n UT) for a differential peak swing v. Each tail is six long units at the W/L of the VBN_DET unit. VS_SIG and VS_REF go to the amplifier through 5 pF on each side, so the untrimmed offset between them is blocked and only the matching of the two pairs matters.

All figures below are from the schematic (``netlist/lesvane_detector.spice``) in ngspice-45 with the sky130A models. Hand runs use the kit's ``tt``, ``ss`` and ``ff`` sections, which carry nominal resistor and capacitor models, so the res and cap high and low settings of the project corners were not applied. The figures of the drawn core, extracted and run by signoff at the project corners, are under "Drawn core" below, and the chain figures with mismatch are in the README.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - VDD, VSS
     - supply; VDD also biases the deep n-well under both p-wells
   * - RFP, RFN
     - sense gates, DC from VG through the match's shunt inductors
   * - VG
     - dummy gates and the centre tap of the match
   * - VBN_DET
     - gate line of the twelve tail units
   * - VS_SIG, VS_REF
     - common sources of the sense and dummy pairs, each loaded by the amplifier's 5 pF

Devices
-------

.. list-table::
   :header-rows: 1

   * - Instances
     - Device
     - Size
     - Current
   * - XSP1-3, XSN1-3
     - sense pair, three fingers a side
     - nfet_01v8_lvt W=5 L=0.25 per finger
     - 250 nA a finger, 0.75 uA a side
   * - XRP1-3, XRN1-3
     - dummy pair, same as the sense pair
     - nfet_01v8_lvt W=5 L=0.25 per finger
     - 250 nA a finger
   * - XTS, XTR
     - tails, six units each, one instance with mult=6
     - nfet_01v8 W=5 L=20
     - 250 nA a unit, 1.5 uA a tail

Every finger is its own instance, so each has its own mismatch draw. The finger of W=5 L=0.25 at 250 nA is the detector's unit device, and the bias replica uses exactly one of them. Short fingers keep the gate small (about 14 fF a gate), and the low-threshold device carries about a fifth of the flicker noise of nfet_01v8 at the same size, with the same gate capacitance and about 0.5 dB more response. The tail units are at L=20 so that their flicker current is small against the pair's gm, and the VBN_DET reference in the bias block is one of the same W=5 L=20 units, diode-connected. The two pairs draw 2.98 uA at tt from the bias block's VBN_DET (``signoff sim`` of a deck holding the bias block and the detector alone, sense gates on VG, schematic), 2.43 uA at ss_n20C_1v62 and about 3.9 uA at ff_085C_1v98, where the beta multiplier's current is highest. The per-block currents of the whole chain are printed by the ``current`` testbench. The tails' own mismatch only moves the DC between VS_SIG and VS_REF, which the amplifier blocks, so each tail is one instance with ``mult=6 m=6``, which keeps the averaged spread. VS_SIG, VS_REF, the dummy gate line and each sense gate line carry wire estimates of 5, 5, 3 and 5 fF.

The p-well to deep n-well junctions are not in the schematic. Magic extracts them only as capacitance (about 17 fF for 144 um2), and as diodes they would add two devices that the layout cannot show.

VG for the bias block
---------------------

VG must keep each pair in weak inversion and each tail at least 100 mV above its saturation voltage at ss_n20C_1v62. The pair's Vgs in the table is for 250 nA a finger with the pair's drain at VDD. The table was taken on the first cut's nfet_01v8 finger. With the low-threshold finger the released chain's operating point (``noise`` deck, schematic) has VG at 1.072, 1.168 and 0.967 V and VS_SIG at 0.634, 0.661 and 0.609 V at tt_025C_1v80, ss_n20C_1v62 and ff_085C_1v98, so VDD - VG is 0.45 V at ss_n20C_1v62 and the tails keep about 0.6 V of drain voltage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair Vgs
     - Pair Vth
     - Tail Vdsat
     - Least VG
     - VG from the replica
     - VS with that VG
   * - tt_025C_1v80
     - 0.522 V
     - 0.667 V
     - 0.100 V
     - 0.72 V
     - 1.171 V
     - 0.648 V
   * - ss_n20C_1v62
     - 0.596 V
     - 0.731 V
     - 0.090 V
     - 0.79 V
     - 1.285 V
     - 0.689 V
   * - ff_085C_1v98
     - 0.428 V
     - 0.589 V
     - 0.114 V
     - 0.64 V
     - 1.033 V
     - 0.605 V

The bias block makes VG from a diode-connected replica of the unit device stacked on the VBN_DET reference:

- one PMOS unit on VBP (W=2 L=4, 250 nA) feeds node VG;
- one nfet_01v8_lvt W=5 L=0.25 (ad=as=1.45, pd=ps=10.58), gate and drain on VG, source and bulk together on the node below it, in its own p-well over deep n-well;
- the node below is the diode-connected VBN_DET unit (W=1 L=4, 250 nA), so the replica adds no current of its own.

The replica then runs at the pair's current density with the same body connection, and VG - Vgs tracks the pair over corners. VS sits one unit Vgs above VSS, which leaves the tails 0.6 V of drain voltage at ss_n20C_1v62, far above the 100 mV margin. VDD - VG is 0.34 V at ss_n20C_1v62, which the feeding PMOS must keep 50 mV above its own Vdsat. If that is too tight, a wider diode-connected headroom device (for example W=4 L=1, 0.578 V against 0.684 V at 250 nA at ss_n20C_1v62) lowers VG by about 0.1 V and still leaves the tails in saturation. The replica's Vds equals its Vgs (0.53 V) while the pair's is about 1.15 V, so with less drain-induced barrier lowering the replica reads 11 mV more Vgs at tt than the pair. This is common to both pairs and only moves VS. In power-down the bias block pulls VBN_DET and VG to VSS. Switches in the amplifier (``lesvane_ota_hold``) tie VS_SIG and VS_REF to VBN_DET while EN is low and until the tail line carries about a tenth of its current, so both common sources sit at VSS in power-down and follow VBN_DET through start-up instead of floating towards VDD. The testbenches use this arrangement as a stub, fed by an ideal 250 nA source.

Front end
---------

``bench/front_end.spice`` holds ``front_end RFP RFN VG`` with parameters ``pdbm``, ``ton`` and ``toff``. It is off-core and serves the testbenches only.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Reason
   * - port
     - 50 ohm, open-circuit peak sqrt(8*50*P)
     - P is the available power at the port
   * - carrier
     - 433.92 MHz times a PWL envelope, 100 ns edges
     - exactly zero outside ton to toff, with breakpoints at the corners
   * - lattice balun
     - 175 nH (15.9 ohm), 0.78 pF, one of each per arm
     - resonant at the carrier, so the outputs are balanced; steps 50 ohm up to about 4.5 kohm differential
   * - series capacitors
     - 45 fF per side
     - DC block that also finishes the step up; 0.1 pF would cost 0.4 dB more
   * - shunt inductors to VG
     - 430 nH (39.1 ohm) per side
     - resonate pin, series capacitor and gate at 433.92 MHz, set by AC sweep
   * - pad, ESD and wiring
     - 250 fF per pin to ground
     - given

Every inductor has Q = 30 at 433.92 MHz as a series resistance wL/30. The balun and the series capacitors were sized with a small nodal model of the network, then the shunt inductors were tuned by AC sweep with the detector in place. The gates see 17.4 mV differential peak at -56 dBm at tt in the transient below. A lossless match to the shunt inductors' parallel resistance (83 kohm differential with the detector's gates) would give 20.4 mV, so the balun and match lose 1.4 dB. The swing at the gates stays within 1 dB of its peak from 426 to 442 MHz (AC sweep at tt). The swing is the same at every corner (17.42 to 17.44 mV), because the parts of the front end are ideal and the gate capacitance hardly moves.

Measured responsivity
---------------------

``bench/block/detector_response.spice`` runs the front end, the detector and the two 5 pF MIM loads to a 0.75 V source, with the bias stubs above. The burst runs from 2 to 6 us, and the deck prints the mean of VS_SIG - VS_REF over the last microsecond of the burst less its mean before the burst. The maximum step is 50 ps and reltol is 1e-4.

.. list-table::
   :header-rows: 1

   * - Corner
     - -70 dBm
     - -56 dBm
     - -50 dBm
   * - tt_025C_1v80
     - 17 uV
     - 0.428 mV
     - 1.69 mV
   * - ss_n20C_1v62
     - 20 uV
     - 0.492 mV
     - 1.94 mV
   * - ff_085C_1v98
     - 14 uV
     - 0.359 mV
     - 1.42 mV

At tt the detector gives 0.428 mV at -56 dBm against the 0.39 mV that the signal budget needs, a margin of 0.8 dB. The -50 dBm figures are 3.95 times the -56 dBm ones against 3.98 for an exact square law, so square law still holds there. The ff_085C_1v98 figure at -56 dBm is below 0.39 mV, as expected from the 1/T scaling, and the specification binds -56 dBm at tt only.

The slope factor of the unit device comes from ``bench/block/detector_unit_dc.spice`` (bulk on source, drain 1 V above source). At 250 nA the model gives n = 1.61 from the slope of ln(Id) and 1.67 from the curvature of Id, which is the figure that sets the response. In deep weak inversion (1 nA) n is 1.49. With n = 1.67 and 17.4 mV the square law predicts 0.44 mV, close to the 0.428 mV measured.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vgs at 250 nA
     - n from slope
     - n from curvature
   * - tt_025C_1v80
     - 0.525 V
     - 1.61
     - 1.67
   * - ss_n20C_1v62
     - 0.595 V
     - 1.64
     - 1.71
   * - ff_085C_1v98
     - 0.436 V
     - 1.60
     - 1.65

Time step
---------

The step control alone does not follow the carrier closely enough. Runs of the same deck at tt and -56 dBm, all with ``.tran 10n``, gave:

.. list-table::
   :header-rows: 1

   * - Setting
     - Gate swing
     - Response
     - Analysis time
   * - maximum step 25 ps, reltol 1e-4
     - 17.44 mV
     - 0.4288 mV
     - 23 s
   * - maximum step 50 ps, reltol 1e-4
     - 17.43 mV
     - 0.4283 mV
     - 13 s
   * - step control only, reltol 1e-4
     - 17.11 mV
     - 0.4133 mV
     - 6 s
   * - step control only, reltol 1e-3
     - 7.80 mV
     - 0.0845 mV
     - 2 s

With the step left to the error control, the response reads 3.5% low at reltol 1e-4 and 80% low at the default reltol, because the carrier is damped. At 50 ps the result is within 0.1% of the 25 ps run. Testbenches with RF should therefore set a maximum step of 50 ps in the ``.tran`` line and keep reltol at 1e-4. Because ngspice applies the maximum step to the whole run, the time before the burst should be kept short.

A 30 us burst at -56 dBm (32.2 us in all, 50 ps maximum step) takes 66 s of analysis on one thread for the detector alone, with the front end and the stubs. Per microsecond of run this is about 2 s, so the full chain will take longer in proportion to its device count.

Noise
-----

Noise at OUT comes from ``bench/noise.spice`` (``signoff sim signoff/lesvane.toml noise --corner CORNER --samples 0``, schematic, .noise from 0.1 to 100 kHz, an estimate). Its points-per-summary argument writes each device's integrated contribution to ``noise_split.txt`` in the run folder, which gives the split below, summed in quadrature over each group.

.. list-table::
   :header-rows: 1

   * - Group, mV rms at OUT
     - First cut, tt
     - Now, tt
     - Now, ss_n20C_1v62
     - Now, ff_085C_1v98
   * - sense and dummy fingers, twelve
     - 2.63
     - 0.48
     - 0.41
     - 0.57
   * - tails, twelve units
     - 1.31
     - 0.47
     - 0.39
     - 0.58
   * - amplifier and its feedback network
     - 0.87
     - 0.87
     - 0.74
     - 1.05
   * - bias block
     - 0.15
     - 0.15
     - 0.14
     - 0.16
   * - total
     - 3.09
     - 1.18
     - 1.01
     - 1.41

In the first cut each nfet_01v8 finger gave 0.76 mV, almost all flicker noise, sense and dummy alike, and each W=1 L=4 tail unit 0.38 mV. Larger fingers help little on that device: a sweep of one pair at tt (1 to 20 kHz at VS, ideal tail) gave 17.8 uV at W=5 L=0.25, 11.2 uV at W=5 L=1 and 6.2 uV at W=20 L=1, while the differential gate capacitance rose from 11 to 124 fF, which the match pays for in swing. The nfet_01v8_lvt finger of the same size gave 3.5 uV with the same capacitance and response, so the fingers changed device and kept their size. The tail's flicker current falls with its length at a given current, so the tails went to L=20. Three recorded attempts, each at tt unless named:

- low-threshold fingers, first-cut tails: 1.67 mV;
- low-threshold fingers, tails W=1 L=16 on a W=1 L=16 VBN_DET unit: 1.26 mV (1.46 mV at ff_085C_1v98); W=1 L=20: 1.24 mV (1.43 mV at ff). Both moved VG up by about 0.1 V and the VBN_DET ratio of the BIAS_OK source, whose longer replacement stack left the operating point unsolved at ss_n20C_1v62;
- low-threshold fingers, tails W=5 L=20 at the W/L of the unchanged W=1 L=4 unit: 1.18 mV, 1.01 mV at ss_n20C_1v62 and 1.41 mV at ff_085C_1v98, which is the design.

The amplifier is now the largest part at every corner, mostly thermal noise of its input pair and folding sinks at ff_085C_1v98, so the margin against 1.5 mV at ff is 6%.

Problems met
------------

- The first cut's fingers and tails put 2.9 mV rms at OUT, as above; the low-threshold fingers and L=20 tails bring it to 1.0 to 1.4 mV.
- With the VBN_DET unit lengthened to L=20, the BIAS_OK source needed eight units in series to keep its eighth of the current, and the powered-down operating point at ss_n20C_1v62 then failed to converge (``startup`` stopped with too many iterations). The tails now keep the W/L of the unchanged W=1 L=4 unit instead.

- The first operating point failed and fell back to a transient operating point that never finished, because the kit's pw2dn well diode has a series resistance near 1e-11 ohm at 144 um2. The junction then used the pw2nd_05v5 model with ``rs_int=0``; it has since left the schematic, as above.
- With the pair at L=0.5 the response at tt was 0.389 mV, just under 0.39 mV, because the kit's slope factor at this current density is 1.7 rather than 1.4. Shorter fingers (L=0.25) give both a lower n and a smaller gate, and raise the response to 0.428 mV.
- Early runs left the step to the error control with the default reltol, and read a quarter of the real response. RF benches now set a 50 ps maximum step.
- The unit device sweep could not take the curvature of Id at ss_n20C_1v62, because the derivative of the drain current rounds to zero near Vgs = 0. The sweep now starts at 0.1 V.

Layout
------

``layout/lesvane_detector.py`` draws the core with klayout.db, and ``make layout`` writes it to ``build/layout/lesvane_detector.gds``. ``layout/plot_layout.py`` makes the plot below from that file.

.. image:: ../detector_layout.png
   :width: 60%

The core is drawn flat in one cell, with every port labelled on metal. Now that it is drawn, the schematic leaf no longer carries the wire-estimate capacitors, and the extracted netlist takes their place.

.. list-table::
   :header-rows: 1

   * - Port
     - Where it is labelled
   * - VDD, VS_SIG, VS_REF
     - metal 2 buses under the island row
   * - RFP, VG, RFN
     - metal 2 gate lines over the island row
   * - VBN_DET
     - metal 1 contact column at the left end of the tails' gate sheet
   * - VSS
     - metal 1 of the guard ring

Floorplan
~~~~~~~~~

The twelve low-threshold fingers sit in four p-well islands in one row inside one deep n-well on VDD. From left to right the islands hold the sense pair, the dummy pair, the dummy pair and the sense pair. N-well stripes 1 um wide separate the islands, and an n-tap column in each stripe ties the deep n-well and its n-well ring to VDD.

- Each island holds five fingers on one diffusion: an end dummy, three fingers and an end dummy. The left sense island is RFP, RFN, RFP and the right one RFN, RFP, RFN. Both dummy islands have all three fingers on VG.
- The right half of the row mirrors the left, so the gate-area centroids of both pairs fall on the row's centre, (12.85, 2.50) um, 0 nm apart (``layout/gate_centroids.py build/layout/lesvane_detector.gds``). ``tests/test_layout_detector.py`` fails if they drift more than 5 nm apart.
- An end dummy has its gate tied in li to its outer diffusion, so its gate, source and drain are one net (VDD at one end of an island, the island's source at the other) and LVS drops it.
- A p-tap column on each side of an island, 0.4 um from the diffusion, is strapped in metal 1 to that pair's source bus, so each p-well sits on VS_SIG or VS_REF. At 0.4 um Magic sees the island's p-well as one piece.
- Source and drain contacts cover only the lower 2 um of each 5 um finger. At 250 nA a finger the diffusion's resistance does not matter, and the straps then stay clear of the upper part of the gates, which takes about 0.25 fF off each RF line.
- The gates are contacted above the diffusion and rise in metal 1 to three metal 2 lines: RFP nearest the islands, then VG, then RFN, 1.5 um apart. VG runs the full length between the two RF lines, so RFP and RFN couple to VG rather than to each other. Coupling between the RF lines loads each of them twice over, because they swing in antiphase.
- Sources, drains and well ties drop in metal 1 to three metal 2 buses under the row (VDD, VS_SIG, VS_REF).

The tails stand in one row under the deep n-well, in the plain substrate. The twelve W=5 L=20 units run in the order A B B A A B B A A B B A, where A drains to VS_SIG and B to VS_REF, with an end dummy unit at each end. One poly sheet covers the twelve gates and is contacted at both ends. The end dummies have poly of their own, tied in li to both of their diffusions and through the source strap to VSS. The tail drains land on two buses of their own (VS_REF and VS_SIG), which are joined to the island buses at both ends, so no tail strap lands beside an island strap.

A p+ substrate ring on VSS, in tap, li and metal 1, closes the core. A p-tap bar crosses the ring between the deep n-well and the tails and keeps every tail within the 15 um latch-up distance of a tap. It is tied in li only, because the tail drain straps cross it in metal 1.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - core, to the guard ring's implant
     - 3534 um2
   * - deep n-well
     - 30.1 by 8.7 um
   * - one island
     - 6.2 by 6.5 um
   * - tail row, at a 6 um pitch
     - 84 by 21 um

The tail row, with its W=5 L=20 units, is the largest part of the core and sets its width. The core area is the lesvane_detector.area_um2 figure of the whole run below, and the other sizes are measured on the GDS.

Extracted wiring capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's extraction (capacitance only) from ``signoff extract signoff/lesvane_detector.toml lesvane_detector`` gives the wiring capacitance below. Gate, overlap and junction capacitance of the devices stays in their models.

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - Largest parts
   * - RFP
     - 3.86 fF
     - VG 1.13, VDD 0.83, RFN 0.69, VS_SIG 0.68 fF
   * - RFN
     - 4.51 fF
     - VSS 1.86, VG 0.97, RFP 0.69, VS_SIG 0.51 fF
   * - VS_SIG
     - 31.6 fF
     - VDD 19.1 (mostly the p-well to deep n-well junction), VS_REF 7.2, VSS 3.4 fF
   * - VS_REF
     - 28.1 fF
     - VDD 17.2, VS_SIG 7.2, VSS 2.2 fF

RFN carries 0.65 fF more than RFP, because its line lies over the substrate beyond the n-well ring and its gate risers are longer. In antiphase drive each RF line sees about 4.5 to 5.2 fF.

Sign-off of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/lesvane_detector.toml`` is a configuration of kind analog on this cell alone, with the three project corners. Its bench, ``bench/detector_core.spice``, drives the extracted core through the front end at -56 dBm, with the burst from 1.5 to 5 us. VG and VBN_DET come from the bias block itself, which the deck includes with EN high through 10 kohm. The bias block starts in the operating point (VG is 1.192 V at tt). Each VS node is loaded by 5 pF of MIM to a shared node, which 100 pF of MIM holds quiet. The maximum step is 50 ps over the whole run, and the deck prints the mean of VS_SIG - VS_REF over the last microsecond of the burst less its mean over the microsecond before the burst.

The figures below come from one whole run of ``signoff run signoff/lesvane_detector.toml -j 2``, on the extracted layout, with the shunt inductors retuned to 424 nH (``doc/design_notes.rst``). It ended in SIGNOFF PASS; the spec check took 186 s.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout deck and Magic's full rules)
     - no violation
   * - LVS
     - match, with the eight end fingers and two end tails dropped as shorted dummies
   * - core_m56 at tt_025C_1v80 (at least 0.39 mV)
     - 0.421 mV, met (0.434 mV with the tails at 250 nA, below)
   * - core_m56_corners at ss_n20C_1v62 (stretch)
     - 0.483 mV (0.504 mV)
   * - core_m56_corners at ff_085C_1v98 (stretch)
     - 0.354 mV, below 0.39 mV (0.361 mV)
   * - planted fault ``tests/faults/sense_source_on_ref.patch``
     - caught by LVS

Before the retune, with the 430 nH tuned on the schematic, the same run gave 0.408, 0.474 and 0.338 mV, and the schematic (``signoff sim signoff/lesvane_detector.toml core --corner NAME --samples 0 --schematic``) 0.439, 0.510 and 0.366 mV at tt, ss and ff. The loss on extraction is the load on the RF lines, which detunes the match: signoff's schematic deck at tt with 4.55 fF from RFP and 5.2 fF from RFN to VSS added by hand (``ngspice -b run.sp``) gave 0.408 mV as well. Retuning the shunt inductors once at tt on the extracted core won back half of it. Those earlier runs had tail units of W=1 L=20; the figures in the table are on the W=5 L=20 units of the schematic. Each corner takes 66 to 90 s of analysis on one thread. With the VBN_DET reference a tail unit of its own, so that each tail unit carries 250 nA instead of about 410 nA, the whole CI run of cd03999 read 0.434, 0.504 and 0.361 mV at tt, ss and ff (extracted, SIGNOFF PASS); the pairs sit deeper in weak inversion, which raises the response by about 3%.

Problems met in layout
~~~~~~~~~~~~~~~~~~~~~~

- The first DRC run failed via.1a_b where a tail drain strap and a dummy island's p-tap strap landed 5 nm apart on the VS_REF bus, and LU.2 for the middle tails, which lay 15.5 um from the ring. The tails now have buses of their own, joined to the island buses at the ends, and the p-tap bar crosses the ring over the tails.
- The first extraction, with VG nearest the islands and the RF lines side by side 0.4 um apart, gave 2.4 fF from RFP to RFN and about 7.5 fF a line in antiphase drive. With VG between the RF lines, that coupling is 0.69 fF.
