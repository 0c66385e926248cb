Detector and front end
======================

The detector is a source-coupled pair of low-threshold NMOS fingers in weak inversion. Its gates take RFP and RFN, and its common source is VS_SIG. A dummy pair of the same devices, with both gates on VG, gives VS_REF. Each pair sits in isolated p-well over deep n-well with the well tied to its common source, so the source moves by v^2/(16 n UT) for a differential peak swing v. Each tail is six long units at the W/L of the VBN_DET unit. VS_SIG and VS_REF go to the amplifier through 5 pF on each side, so the untrimmed offset between them is blocked and only the matching of the two pairs matters.

All figures below are from the schematic (``netlist/lesvane_detector.spice``) in ngspice-45 with the sky130A models. Hand runs use the kit's ``tt``, ``ss`` and ``ff`` sections, which carry nominal resistor and capacitor models, so the res and cap high and low settings of the project corners were not applied. No mismatch run, no signoff run and no extracted layout has been simulated yet.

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

Every finger is its own instance, so each has its own mismatch draw. The finger of W=5 L=0.25 at 250 nA is the detector's unit device, and the bias replica uses exactly one of them. Short fingers keep the gate small (about 14 fF a gate), and the low-threshold device carries about a fifth of the flicker noise of nfet_01v8 at the same size, with the same gate capacitance and about 0.5 dB more response. The tail units have the W/L of the W=1 L=4 VBN_DET unit that they mirror, at L=20 so that their flicker current is small against the pair's gm. The tails' own mismatch only moves the DC between VS_SIG and VS_REF, which the amplifier blocks, so each tail is one instance with ``mult=6 m=6``, which keeps the averaged spread. VS_SIG, VS_REF, the dummy gate line and each sense gate line carry wire estimates of 5, 5, 3 and 5 fF.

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

The replica then runs at the pair's current density with the same body connection, and VG - Vgs tracks the pair over corners. VS sits one unit Vgs above VSS, which leaves the tails 0.6 V of drain voltage at ss_n20C_1v62, far above the 100 mV margin. VDD - VG is 0.34 V at ss_n20C_1v62, which the feeding PMOS must keep 50 mV above its own Vdsat. If that is too tight, a wider diode-connected headroom device (for example W=4 L=1, 0.578 V against 0.684 V at 250 nA at ss_n20C_1v62) lowers VG by about 0.1 V and still leaves the tails in saturation. The replica's Vds equals its Vgs (0.53 V) while the pair's is about 1.15 V, so with less drain-induced barrier lowering the replica reads 11 mV more Vgs at tt than the pair. This is common to both pairs and only moves VS. In power-down VG should be pulled to VSS with VBN_DET. The testbenches use this arrangement as a stub, fed by an ideal 250 nA source.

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
