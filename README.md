# Lesvane

Lesvane is an always-listening wake-up receiver macro for SKY130 (sky130A, 1.8 V
devices). It asserts WAKE for a patch's main radio when a 433.92 MHz on-off-keyed
burst of -56 dBm arrives at its 50 ohm port, and it draws under 20 uA while it
listens. A source-coupled power detector with a matched dummy pair feeds a
Harrison capacitive-feedback amplifier, a hysteretic comparator and a wake
qualifier in SystemVerilog. Every analog block is hand-written SPICE on the
kit's devices; the qualifier is synthesised to sky130_fd_sc_hd cells.

```
 testbench, off-core                 Lesvane macro (VDD, VSS)
 50 ohm --[balun]--[series C | shunt L to VG]==RFP/RFN==> detector ==VS_SIG/VS_REF==> OTA --OUT--> comparator --COMP--> qualifier --> WAKE
            inductor Q = 30                   ^ VG       + dummy pair               x100          20 mV, 4 mV hyst.  CLK, EN
                                              |            ^ VG, VBN_DET            ^ VREF, OTA_RST, OTA_FAST       ^ BIAS_OK
                            bias (beta multiplier, start-up, BIAS_OK, EN) --------------------------------------+
```

## Results

The figures below come from one whole `.ci/run` of a fresh clone of commit
cd03999 beside a copy of the locked limits (`make test`, which runs `signoff
run` on each configuration in `signoff/`). The chain testbenches simulate the
bias, amplifier and comparator from their schematics, with junction areas and
estimated wire loads, and the detector core from its extracted layout
(capacitance only); signoff's own table labels these rows "schematic". The
detector's own rows are on the extracted layout alone. The model rows use the
real-number model with parameters from block runs that the same command makes
at the same corner and sample. `doc/datasheet.rst` holds the same figures, with
min, typical and max of every row.

That run ended SIGNOFF OPEN for `lesvane_crossed`, SIGNOFF PASS for
`lesvane_detector`, and SIGNOFF FAIL for `lesvane`, whose planted comparator
fault was not caught: the fault of that commit (the five-unit side drawn with
four units) put the comparator's falling threshold below zero, where the model's
block runs cannot read it, so `false_wake` printed no figure. The fault is now a
slip that the block runs can read (two INP units drawn as three-device stacks,
a chain threshold of about 9 mV), caught at all three corners with 1.4e7 to
1.0e8 false WAKEs a day (`signoff sim` on a patched copy, model; `doc/model.rst`).
Nothing else changed in the checked files after that run. The open rows are in
`signoff/pending`.

Margins are in dB of input power. Baseband is proportional to input power, so a
margin is 10 log10 of a baseband ratio.

| Row | Limit | Result at tt / ss / ff | Status |
|---|---|---|---|
| wake_m56_typ: WAKE after a -56 dBm burst, tt | at most 30 us | 17.0 us | met |
| wake_m56_all: the same at every corner (stretch) | at most 30 us | 17.0 / 17.0 / 18.0 us | met |
| wake_m50: WAKE after a -50 dBm burst | at most 30 us | 12.0 / 12.0 / 12.0 us | met |
| burst_m70: WAKE pulses over a -70 dBm burst | 0 | 0 / 0 / 0 | met |
| idle: WAKE pulses from power-up with no input, 30 mismatch samples a corner | 0 | 0 in all 90 runs | met |
| ripple: 50 mV peak of 100 kHz on VDD, no input (stretch) | 0 | 0 | met |
| threshold_3sigma: wake threshold shift, model fed by each of 30 samples' block figures | mean and 3 sigma within 4 dB | -0.96 to 1.10 dB | met, model |
| offset_sigma: swing from OUT at rest to the trip, 30 samples | sigma at most 2.5 mV | 1.54 mV | met |
| listen_current | at most 20 uA | 9.78 uA | met |
| down_current, CLK running | at most 200 nA | 18.7 nA | met |
| bias_start: bias within 5% of its started current | at most 100 us | 13.8 / 15.2 / 9.2 us | met |
| ota_settle: OUT within 2 mV of its DC rest | at most 100 us | 64.0 / 70.0 / 59.0 us | met |
| ota_phase_margin, lesser of both loops | at least 60 deg | 87.4 / 87.5 / 87.3 deg | met |
| model_agreement: baseband at -56 dBm, model against transistors, tt, the larger error of the band-pass peak and 6 us | at most 15% | 5.5% (peak 39.6 against 41.7 mV, -4.9%; 6 us 23.9 against 22.6 mV, +5.5%) | met, model |
| qualifier_bench: failed checks around the model | 0 | 0 | met |
| qualifier_reset: unknown outputs after reset, Icarus | 0 | 0 | met |
| qualifier_route, derate: stock OpenROAD flow, sky130hd | 0 violations, at least 5% | 0, 5% | met |
| qualifier setup slack, slow / fast | at least 0 | 797.3 / 799.2 ns | met |
| qualifier hold slack, slow / fast | at least 0 | 0.695 / 0.208 ns | met |
| wake_threshold: model's wake threshold of the mismatch-free die (project row) | at most -58.0 dBm | -58.51 / -58.92 / -57.96 dBm (margin 2.51 / 2.92 / 1.96 dB) | missed at ff, model, pending |
| comparator_threshold: rising threshold on the chain's lines (project row) | 18 to 22 mV | 20.23 / 20.49 / 19.15 mV | met |
| comparator_hysteresis (project row) | at least 3 mV | 4.89 / 4.51 / 4.43 mV | met |
| comparator_chatter: extra COMP transitions at a slow crossing (project row) | 0 | 0 / 0 / 0 | met |
| comparator_kick: move of VREF, VBN or VBP at a decision (project row) | at most 1 mV | 0.30 / 0.29 / 0.29 mV | met |
| wake_en: WAKE after a -56 dBm burst 150 us after a bare EN edge (project row) | at most 30 us | 17.0 / 17.0 / 18.0 us | met |
| en_edge_rails: worst excursion beyond the rails at the EN edge (project row) | at most 0.3 V | 5.9 / 5.1 / 6.3 mV | met |
| detector_current, tt (project row) | at most 3 uA | 2.98 uA | met |
| idle_slow_ramp: as idle, with a 1 ms supply ramp (project row) | 0 | 0 / 0 / 0 | met |
| noise: noise at OUT, 0.1 to 100 kHz, from `.noise` (project row) | at most 1.5 mV | 1.26 / 1.09 / 1.48 mV | met, an estimate |
| false_wake: false WAKEs a day at the 3-sigma-low threshold, from the model with noise (project row) | at most 1 | 1.3e-28 / 1.1e-43 / 2.4e-16 | met, an estimate |
| ss, 85 C, 1.62 V: wake_m56_hot and wake_en (project rows) | at most 30 us | 21.0 and 21.0 us | met |
| ss, 85 C, 1.62 V: bias_start and ota_settle (project rows) | at most 100 us | 15.0 and 66.0 us | met |
| ss, 85 C, 1.62 V: comparator threshold, hysteresis, chatter (project rows) | 18 to 22 mV, 3 mV, 0 | 19.19 mV, 3.40 mV, 0 | met |
| ss, 85 C, 1.62 V: wake_threshold (project row) | at most -58.0 dBm | -57.72 dBm (margin 1.72 dB) | missed, model, pending |
| core_m56: VS_SIG - VS_REF at -56 dBm, detector core alone, tt | at least 0.39 mV | 0.434 mV | met, extracted |
| core_m56_corners: the same at every corner (stretch) | at least 0.39 mV | 0.434 / 0.504 / 0.361 mV | missed at ff, extracted |
| detector core DRC and LVS | zero errors, match | zero errors, match | met, 3534 um2 |

The supply current of each block while listening, from the same run's
`current` testbench (tt, schematic, the qualifier as synthesised kit cells):

| Block | Listening | Power-down, CLK running |
|---|---|---|
| bias | 1.06 uA | 0.41 nA |
| detector and dummy | 2.98 uA | 0.04 nA |
| amplifier | 4.76 uA | 6.46 nA |
| comparator | 0.76 uA | 2.40 nA |
| qualifier | 0.22 uA | 9.43 nA |
| total | 9.78 uA | 18.7 nA |

Other figures of the same run: the OTA's high-pass corner is 856 / 695 / 1055 Hz
and its low-pass corner 19.7 / 16.0 / 24.1 kHz (`ota_loop`). At -70 dBm OUT
moves by 1.38 / 1.62 / 1.16 mV. The match peaks at 434.4 / 434.6 / 434.2 MHz on
the extracted core. The model's chain threshold (OUT's swing to the trip, with
the comparator's delay) is 21.7 / 21.9 / 21.0 mV and 21.2 mV at ss, 85 C. The
planted faults `startup_open`, `run_end_short`, `model_hp_from_fast` (46% at the
band-pass peak, where the 6 us reading alone gave 13.5%) and
`sense_source_on_ref` were each caught in that run.

The run took 53.6 minutes (3217 s) on 8 cores with nothing else running, over
the 45-minute aim, and about 310 core-minutes of ngspice time, over the
250-minute aim (`doc/design_notes.rst`, CPU time of the benches). The RF
testbenches read the detector's response a little low with the step settings
that CI can afford (`rf_step_control` in `signoff/pending`).

## Ports

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -20 to 85 C |
| RFP, RFN | in | differential RF from the off-core match, which blocks DC; their DC comes from VG through the match's shunt inductors |
| VG | out | detector gate bias, the centre tap of the match's shunt inductors |
| EN | in | high to listen; low powers down every analog block and resets the qualifier |
| CLK | in | 1 MHz; it may keep running in power-down |
| WAKE | out | high after 8 consecutive high comparator samples, held until EN falls |

## Building and checking

The project needs these tools on the machine: ngspice 45 with d_cosim and the
Icarus shim, Yosys with read_slang, Icarus Verilog, Verilator, OpenROAD with
OpenSTA and OpenROAD-flow-scripts under `FLOW_HOME` (for the qualifier's flow),
Magic, Netgen and KLayout, the sky130A kit under `PDK_ROOT`, and `signoff`, the
sign-off command that judges every row of the specification. Only a run of `signoff` whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

On a fresh machine:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the qualifier from source (synthesis and the cosimulation
model) and the detector core's GDS, lints the qualifier, runs the project's own
tests, runs `signoff run` whole on every configuration in `signoff/`, and
prints `signoff/pending`. The configurations are:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/lesvane.toml` | models | every row of the specification and the project's rows, on the whole chain with the detector core extracted |
| `signoff/lesvane_detector.toml` | analog | the drawn detector core alone: DRC, LVS, extraction, its response at -56 dBm and the match's tuning |
| `signoff/lesvane_crossed.toml` | models | the crossed corner ss, 85 C, 1.62 V: the -56 dBm wake from a supply ramp and from a bare EN edge, start-up, the comparator on the chain's lines and the model's wake threshold |

`make demo` runs the -56 dBm chain at the typical corner and plots OUT,
COMP and WAKE to `build/plots/`. `make layout` writes the detector core to
`build/layout/lesvane_detector.gds`. `make plots`, after `make signoff`, redraws
the datasheet's curves from that run. The block decks under `bench/block/` run
one at a time through their own configuration, for example
`signoff sim bench/block/blocks.toml ota_band --corner tt_025C_1v80`.

## Chain model

`model/lesvane_chain.sv` is a real-number model of the macro around the
qualifier's own RTL, for chip simulations. Compile it with
`iverilog -g2012 tb/dlclkp_model.sv rtl/lesvane_qualifier.sv model/lesvane_chain.sv`
and a testbench, and give it a corner's parameters with `+lesvane_params=FILE`
(without one it keeps its typical figures). `model/characterise.py` writes that
file from the corner's block runs; every sign-off run leaves one for each corner
under `build/signoff/lesvane/spec/false_wake/CORNER/blocks/model.params`.
`doc/model.rst` gives its equations and the run behind each parameter.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, and `lesvane.spice`, the top level that the testbenches include |
| `layout/` | the klayout.db script that draws the detector core, its centroid measurement and its plot |
| `rtl/` | the wake qualifier |
| `bench/` | the ngspice testbenches, the off-core front end, and block decks under `bench/block/` |
| `model/` | the real-number chain model, its block decks and the scripts that characterise it and estimate false wakes |
| `tb/` | the qualifier's cosimulation wrapper, its self-checking bench and reset test, and the model's testbenches |
| `flow/` | synthesis of the qualifier, its SPICE writer, and its run through the stock OpenROAD flow |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, block and model notes, plots and their generators |
| `tests/` | the project's own tests, their cases, and the planted faults |
