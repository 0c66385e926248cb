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

The netlist holds two subcircuits that ``lesvane_ota`` joins at OUT:
``lesvane_ota_amplifier`` (the OTA with its own cascode bias) and
``lesvane_ota_feedback`` (capacitors, pseudo-resistors, replica, switches and
load). The loop-gain bench breaks the loop between them, so nothing is added to
the cell to measure it.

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
     - cap_mim_m3_1 25.4 x 25.4 um (1.30 pF) plus the comparator input (about 0.17 pF) and wire
     - low-pass corner near 20 kHz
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
     - one VBN unit divided by 8 and by 8 again (local unit mirrors), 3.9 nA
     - unit ratios track over corners, 285 nA in all
   * - Reset switches
     - nfet_01v8_lvt W=1 L=0.15, one per side
     - about 10 kohm at ss and -20 C

Results
-------

All figures are from the schematic with estimated wire loads, with a
bench-side stub for the bias lines (250 nA per unit at every corner) and for
VREF (0.75 V through 20 kohm with 2 pF). ``bench/ota_loop.spice`` was run with
``signoff sim signoff/lesvane.toml ota_loop --corner ...``. The decks under
``bench/block/`` are not listed in ``signoff/lesvane.toml``. They were run
with the same models, corners and seeds as the sign-off header, through
ngspice directly.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 25 C 1.8 V
     - ss -20 C 1.62 V
     - ff 85 C 1.98 V
     - Deck
   * - Open-loop gain
     - 89.8 dB
     - 89.7 dB
     - 89.5 dB
     - ota_open_loop
   * - Phase margin, amplifying loop
     - 87.6 deg
     - 88.3 deg
     - 86.8 deg
     - ota_loop
   * - Phase margin, reset loop
     - 85.5 deg
     - 87.9 deg
     - 80.2 deg
     - ota_loop
   * - Loop crossover, amplifying / reset
     - 19 kHz / 545 kHz
     - 19 kHz / 536 kHz
     - 18 kHz / 542 kHz
     - ota_loop
   * - Mid-band gain
     - 40.0 dB
     - 40.0 dB
     - 40.0 dB
     - ota_loop
   * - High-pass corner, OTA_FAST low
     - 944 Hz
     - 782 Hz
     - 1111 Hz
     - ota_loop
   * - Low-pass corner
     - 20.6 kHz
     - 20.6 kHz
     - 20.2 kHz
     - ota_loop
   * - Lower -3 dB point, OTA_FAST high
     - 11.2 kHz
     - 9.3 kHz
     - 12.4 kHz
     - ota_band
   * - Step at OUT, OTA_RST falling
     - 0.42 mV
     - 0.27 mV
     - 0.66 mV
     - ota_release
   * - Step at OUT, OTA_FAST falling
     - 0.16 mV
     - 0.10 mV
     - 0.29 mV
     - ota_release
   * - Drift after release, input-referred
     - 0.54 uV
     - 0.35 uV
     - 0.74 uV
     - ota_release
   * - Output noise, 0.1 Hz to 100 kHz
     - 0.98 mV
     - 0.80 mV
     - 1.23 mV
     - ota_noise
   * - Supply current
     - 4.50 uA
     - 4.47 uA
     - 4.53 uA
     - ota_band
   * - Current from VREF
     - 3.8 nA
     - 3.5 nA
     - 4.0 nA
     - ota_band
   * - Supply current, powered down
     - 0.10 nA
     - 0.08 nA
     - 0.21 nA
     - ota_band

With OTA_FAST high the pseudo-resistors are 20 times smaller, so their pole
moves from about 0.94 kHz to about 19 kHz at tt. It then sits on the low-pass
pole, which is why the lower -3 dB point of the fast band reads near 11 kHz.
The time constant that clears the sampled kT/C charge is 8.4 us at tt, so 25 us
of fast phase leaves about 5% of it.

The release step is the channel charge of the INN-side switch landing on OUT.
It recovers within the amplifying loop's 8 us. The same charge on both inputs
is common mode (about 160 uV at INN and INP at ff) and leaves no lasting step. The
step did not change by more than 0.05 mV when the VREF stub was varied from
1 kohm to 100 kohm and from 2 pF to 20 pF. The OTA_FAST step is the
pseudo-resistor gate moving about 110 mV, which couples equally to both inputs.

The noise figure is an estimate from .noise, with the bench resistors made
noiseless. At tt the input pair gives 0.59 mV, the fold sinks 0.54 mV, their
degeneration resistors 0.38 mV, the pseudo-resistors 0.37 mV and the PMOS
mirror 0.19 mV (both sides in each case).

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
not move (ff: 80.2 deg, 1109 Hz, 20.1 kHz). This is open (see below).

Design failures met
-------------------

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

Bias needs
----------

- VREF between 0.70 and 0.80 V at every corner. The figures above hold over this
  range (headroom checked at VREF = 0.7 and 0.8 V).
- VREF sources 3.5 to 4.0 nA into the replica in both modes. It changes by
  under 0.4 nA when OTA_FAST switches.
- Units: 12 VBP (tail), 3 VBP (sink reference and two cascode biases),
  1 VBN (PMOS cascode bias), 1 VBN (replica current). The block draws 4.5 uA
  from VDD at 250 nA per unit.
- The high-pass corner scales with the unit current (f = I/(2 pi N K UT Cf)),
  so a unit current within 0.6 to 1.4 times nominal keeps it inside 0.5 to 2 kHz
  only if the current rises with temperature. This was not run.

Not run
-------

- No extracted layout; the schematic carries estimated wire loads.
- The bias stub holds 250 nA per unit at every corner. The -40% and +40% cases
  were not run.
- The release and OTA_FAST steps and the drift were run without mismatch.
- The sign-off configuration sets ``gmin=1e-14``. With it the 30 samples of
  ``bench/block/ota_offset.spice`` gave 0.65 mV of output offset sigma (range
  -1.57 to 1.05 mV); ngspice's default of 1e-12 gives 5.3 mV (see the design
  notes).
