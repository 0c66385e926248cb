Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification, the plan and the locked limits. A second review of the plan
added two cases (S1 and S2). The landed first cut was then reviewed by reading
its netlists and running its benches outside CI (R10 to R12), and the remaining
plan for the drawn core, the model and the CI budget was reviewed against the
landed netlists (R13 to R17). The built chain was reviewed last, by reading its
netlists, testbenches, model and notes and working each case from its own
recorded figures (R18 to R22). Each finding below was reproduced, the plan
was fixed, and no limit was eased. The last column names the run that covers
the finding now; where that run is still to come, it says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With EN low and CLK running, each kit flop burns about 23 nA in its
       clock inverters, so 14 to 16 flops exceed the 200 nA power-down limit.
     - blocking
     - One sky130_fd_sc_hd__dlclkp_1 gated by EN ahead of every flop.
     - ``current`` (down_na, synthesised qualifier, CLK running)
   * - R2
     - With the pair's bulk at VSS the source moves by v^2/(16 n^2 UT), about
       0.25 mV at 14 mV, and WAKE at -56 dBm comes late or never.
     - blocking
     - Each pair's bulk on its own source in an isolated p-well; at least
       15 mV at the gates; peak at OUT at least 1.5 times the threshold.
     - ``wake_m56`` (wake_delay_us, baseband_mv)
   * - R3
     - Sense gates fed from VG through 2 Mohm lag VG at release by up to
       80 mV behind the match's DC-block capacitance, and the resistors add
       about 2 mV rms at OUT.
     - blocking
     - The gates take their DC from the VG port through the match's shunt
       inductors, with no resistor.
     - ``idle``, ``startup`` (ota_settle_us), ``noise``
   * - R4
     - Offsets of 1.5 and 1.8 mV combine to 2.34 mV, and a 30-sample sigma
       then misses the 2.5 mV limit with about 27% chance.
     - serious
     - Design for 2.0 mV combined: OTA 1.2 mV, comparator 1.6 mV.
     - ``offset`` (threshold_mv, 30 samples)
   * - R5
     - During enable the OTA lags VREF by more than 20 mV, COMP is high for
       about 14 us, and a sticky WAKE is raised before release.
     - serious
     - The run counter and WAKE are held clear until the fast phase after
       release ends; every bench counts WAKE from the first supply or EN edge.
     - ``idle``, ``wake_m56``, ``wake_m50``, ``burst_m70``
   * - R6
     - A fixed pseudo-resistor gate bias moves the high-pass corner 60 to 100
       times from tt 25 C to ff 85 C, past the 20 kHz pole.
     - serious
     - Replica-biased pseudo-resistors, corner within 0.5 to 2 kHz.
     - ``ota_loop`` (hp_corner_hz at three corners)
   * - R7
     - A 2 mV release step and 20 uV of input drift together leave 3.8 mV
       at 100 us.
     - serious
     - At most 1 mV of release step and 10 uV of differential drift.
     - ``startup`` (ota_settle_us)
   * - R8
     - A bias that never starts equals its own final value, so a start-up
       figure read against the final value passes with nothing started.
     - serious
     - bias_start_us is read against the started current of a twin chain
       that the testbench itself kicks, so the expectation never rests on the
       start-up circuit, and ota_settle_us against the twin's DC rest; a run
       where nothing starts prints its run length.
     - ``startup``; the planted fault ``startup_open``
   * - R9
     - With EN high while VDD ramps, nothing resets the qualifier and a
       sticky WAKE can come up high.
     - serious
     - The qualifier is reset while EN or BIAS_OK is low.
     - ``idle`` (VDD ramp with EN high); the qualifier's reset test is still
       to come
   * - S1
     - When OTA_RST opens, each input keeps a random charge of sqrt(kT Cin),
       about 4.1 mV rms at OUT in all, which decays with the 160 us high-pass
       time constant. Transients are silent in ngspice, so no bench sees it.
     - serious
     - OTA_FAST holds both pseudo-resistors near a 20 kHz corner for 25 clock
       cycles after release, so the sampled charge decays to about 0.2 mV
       before the 1 kHz phase. The hand estimate is in the noise budget.
     - ``ota_loop`` (fast-mode corner); hand estimate in
       ``doc/design_notes.rst``
   * - S2
     - With EN high and a 1 ms supply ramp, BIAS_OK rises near 1.1 V and the
       OTA is released near 1.2 V, before a PMOS-input OTA has headroom, so
       OUT falls and COMP latches a false WAKE.
     - serious
     - BIAS_OK also needs a replica of the OTA's input branch to conduct, and
       its sink grows more slowly than the reference, so it waits for the bias
       to be near its design value. On a 1 ms ramp BIAS_OK now rises at
       1.33 V (tt), 1.51 V (ss) and 1.13 V (ff) with 0.82 to 1.0 of the final
       current (``signoff sim bench/block/blocks.toml bias_ramp``, schematic).
       The headroom left then is 0.58, 0.74 and 0.43 V, less than the plan's
       0.8 V rule, and the chain run on the ramp is what judges it.
     - ``idle_slow_ramp`` (project row, three corners)
   * - R10
     - ``noise`` read 3.1 mV rms at OUT at tt, 2.6 mV of it the flicker noise
       of the twelve nfet_01v8 detector fingers. A die at 3 sigma of offset
       trips about 14 mV from rest, 4.8 sigma of noise, which Rice's formula
       puts at a false WAKE every 25 s or so. Transients are silent in
       ngspice, so ``idle`` cannot see it.
     - serious
     - Low-threshold detector fingers of the same size (a fifth of the
       flicker noise) and L=20 tails; ``noise`` at most 1.5 mV at three
       corners as a project row. The split by device is in
       ``doc/blocks/detector.rst``.
     - ``noise`` (project row, three corners); the false-wake rate itself
       comes from the model, which is not built yet
   * - R11
     - ``startup`` at ss, 85 C, 1.62 V stopped with a time step too small on
       the qualifier's dac_bridge output about 1.4 us after a bare EN edge,
       so the chain was never shown waking from an EN edge with VDD up.
     - serious
     - At the cause, in the cosimulation interface (design notes).
     - ``wake_en`` (project row, tt); ``startup`` at ss_085C_1v62 in
       ``signoff/lesvane_crossed.toml``
   * - R12
     - The first cut's CI took about 80 minutes on 8 cores and a rerun
       failed on time-outs alone; ``burst_m70`` at ff needed over an hour of
       one core.
     - blocking
     - Tail, divider and replica units as single instances with mult; a
       200 ns step ceiling in the long benches; long benches first. The CPU
       time of each bench is tabled in ``doc/design_notes.rst``.
     - the whole ``.ci/run``, timed
   * - R13
     - Two pw2nd diodes in the detector leaf stand for the p-well to deep
       n-well junctions, which Magic extracts only as capacitance, so LVS
       could never match.
     - blocking
     - The diodes left the leaf; extraction keeps the capacitance.
     - LVS in ``signoff/lesvane_detector.toml``
   * - R14
     - The CI budget gave the RF rows and the model less than their measured
       cost.
     - serious
     - The budget restated at measured cost; each bench's CPU time tabled;
       each mismatch sample's block runs in one deck with one model load,
       and the detector driven at a twentieth of the carrier there.
     - the CPU table in ``doc/design_notes.rst``; ``threshold``
   * - R15
     - A false-wake row that counts events in an affordable record prints 0
       at rates of a few a day.
     - serious
     - An estimate from Rice's rate and the 8-sample survival on the model.
     - ``false_wake`` (project row, ``doc/model.rst``); its measurement in
       ``tests/test_model_measure.py``
   * - R16
     - The core's own row at 0.39 mV already failed at ff on the schematic,
       and extraction adds wiring to RFP and RFN that detunes the match.
     - serious
     - The core row binds at tt, other corners printed as a stretch row; RF
       wire estimates in the schematic until the core was drawn; the shunt
       inductors retuned once at tt on the extracted core.
     - ``core_m56`` and ``core_m56_corners`` in
       ``signoff/lesvane_detector.toml``
   * - R17
     - With each pair in one well of its own the sense and dummy centroids
       lie about 10.5 um apart.
     - serious
     - Four p-well islands (sense, dummy, dummy, sense) in one deep n-well,
       each tied to its own source; tails as an ABBA array in the substrate.
     - ``tests/test_layout_detector.py`` (centroids from the GDS)
   * - C1
     - Crossed corner ss, 85 C, 1.62 V: ``startup`` stopped with a time step
       too small, before and after a bare EN edge.
     - serious
     - As R11; kept as two rows of their own at that corner.
     - ``signoff/lesvane_crossed.toml`` (bias_start, ota_settle)
   * - C2
     - Crossed corners: the chain's threshold runs from 17.1 mV (ss, -20 C,
       passives low) to 25.4 mV (ff, 85 C, passives high), following absolute
       temperature, while the detector's response falls with it; at
       ss_085C_1v62 the -56 dBm wake keeps 1.0 dB of input power (30.9 mV
       against 24.6 mV, 10 log10 of the ratio, because baseband is
       proportional to input power).
     - serious
     - As R20.
     - As R20
   * - R18
     - A bare EN edge with the supply up drives VS_SIG, VS_REF and the OTA's
       inputs up to 0.5 V above VDD at ff_085C_1v98 and ss_085C_1v62. In
       power-down VS_SIG floats near VDD and VS_REF near VSS, so the two Cin
       arrays hold 1.8 V apart, and the start-up kick lifts the OTA's TAIL,
       which carries the input devices' bulk. In silicon that forward-biases
       the fingers' drains and the p-well to deep n-well junction.
     - serious
     - The OTA holds VS_SIG and VS_REF on VBN_DET until the tail line carries
       about a tenth of its current, and OUT on VREF while EN is low
       (``lesvane_ota_hold``); the bias block pulls VG to VSS in power-down.
       The worst excursion beyond the rails at an EN edge is a few mV at every
       corner (``doc/blocks/ota.rst``).
     - ``wake_en`` (rail_excursion_v, project row ``en_edge_rails``) at the
       three corners and at ss_085C_1v62 in ``signoff/lesvane_crossed.toml``
   * - R19
     - Each comparator decision kicks VREF by up to 10 mV and VBN by 35 mV,
       more than the hysteresis (2.3 mV at ss_n20C_1v62, 1.05 mV on the worst
       of 30 samples), so COMP chatters at its trip and the qualifier never
       sees 8 consecutive samples.
     - serious
     - The comparator makes its own reference and draws nothing from VBN,
       VBP drives one gate, and the power-down keeper is gated by a local
       node that does not move in operation. The hysteresis is a switched
       current on the preamplifier's outputs, set by a current ratio
       (``doc/blocks/comparator.rst``).
     - ``comparator_lines`` (project rows ``comparator_chatter`` and
       ``comparator_kick``) at three corners; a chain wake at ff_085C_1v98
       with the peak just past the trip, in ``doc/design_notes.rst``
   * - R20
     - The hot-corner margin is about 1 dB of input power, not 2 dB. The
       width-ratio threshold follows absolute temperature while the
       detector's responsivity falls as 1/T.
     - serious
     - The comparator's tail comes from a Vgs over a poly resistor and the
       pair works in moderate to strong inversion, so the rising threshold
       stays within 19.2 to 20.6 mV over five corners, falling slightly with
       temperature as the detector's response does. The OTA's replica
       current comes from a Vgs over a poly resistor too, which holds the
       high-pass corner within 0.69 to 1.06 kHz at the three corners. The
       model's threshold is -57.96 dBm at ff_085C_1v98 and -57.72 dBm at
       ss_085C_1v62, still short of -58.0 dBm after three recorded attempts,
       as listed in ``signoff/pending``.
     - ``threshold`` (project row ``wake_threshold``, the model's threshold
       in dBm) at three corners and at ss_085C_1v62; ``wake_m56`` at
       ss_085C_1v62 in ``signoff/lesvane_crossed.toml``
   * - R21
     - ``model_agreement`` read OUT 6 us into the burst, where the low-pass
       pole sets the reading, so it passed a model whose amplitude was 18%
       high.
     - serious
     - The model is compared with the transistors at the band-pass peak of
       OUT and at 6 us, and the larger error counts. A planted fault takes
       the model's slow high-pass corner from the fast-phase run; it reads
       46% at the peak and 12.9% at 6 us, so the old reading missed it.
     - ``agreement`` (``model_agreement``) and its planted fault
   * - R22
     - The detector tails (W=5 L=20) mirrored a W=1 L=4 reference, so each
       finger ran at 410 nA and the detector drew 4.9 uA against 3 uA.
     - minor
     - The VBN_DET reference is a tail unit of its own (W=5 L=20), and R1 was
       lengthened from 230 to 236 um for 250 nA a branch at tt. The
       detector draws 2.98 uA at tt on the bias block's own lines.
     - ``current`` (detector_ua, project row ``detector_current``)
   * - M1
     - A WAKE before the burst stopped a wake testbench before the window
       that read the supply, so the figure went missing instead of failing,
       and a negative delay would have passed a maximum.
     - minor
     - The supply is read as the run's highest VDD, and a WAKE before the
       burst prints 1000 us.
     - ``wake_m56``, ``wake_m50``, ``wake_en``; one run of ``wake_m50`` with
       the burst at 80 us, in ``doc/design_notes.rst``
