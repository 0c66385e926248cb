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
fa4efa3 (`make test`, which runs `signoff run` on each configuration in
`signoff/`). The chain benches simulate the analog blocks from their schematics,
with junction areas and estimated wire loads, and the detector core from its
extracted layout (capacitance only); signoff's own table labels these rows
"schematic". The detector's own rows are on the extracted layout alone. The
model rows use the real-number model with parameters from block runs that the
same command makes at the same corner and sample. The run ended SIGNOFF PASS for each of
`lesvane`, `lesvane_detector` and `lesvane_crossed`; the items that stay open
are the project's own, in `signoff/pending`. `doc/datasheet.rst` holds the same figures, with min, typical
and max of every row.

| Row | Limit | Result at tt / ss / ff | Status |
|---|---|---|---|
| wake_m56_typ: WAKE after a -56 dBm burst, tt | at most 30 us | 16.0 us | met |
| wake_m56_all: the same at every corner (stretch) | at most 30 us | 16.0 / 16.0 / 19.0 us | met |
| wake_m50: WAKE after a -50 dBm burst | at most 30 us | 12.0 / 11.0 / 12.0 us | met |
| burst_m70: WAKE pulses over a -70 dBm burst | 0 | 0 / 0 / 0 | met |
| idle: WAKE pulses from power-up with no input, 30 mismatch samples a corner | 0 | 0 in all 90 runs | met |
| ripple: 50 mV peak of 100 kHz on VDD, no input (stretch) | 0 | 0 | met |
| threshold_3sigma: wake threshold shift, model fed by each of 30 samples' block figures | mean and 3 sigma within 4 dB | -0.94 to 0.86 dB | met, model |
| offset_sigma: swing from OUT at rest to the trip, 30 samples | sigma at most 2.5 mV | 1.41 mV | met |
| listen_current | at most 20 uA | 11.6 uA | met |
| down_current, CLK running | at most 200 nA | 24.1 nA | met |
| bias_start: bias within 5% of its started current | at most 100 us | 23.2 / 29.8 / 17.8 us | met |
| ota_settle: OUT within 2 mV of its DC rest | at most 100 us | 73.0 / 81.0 / 67.0 us | met |
| ota_phase_margin, lesser of both loops | at least 60 deg | 87.4 / 88.0 / 86.1 deg | met |
| model_agreement: OUT 6 us into a -56 dBm burst, model against transistors, tt | at most 15% | 8.5% (25.0 against 23.0 mV) | met, model |
| qualifier_bench: failed checks around the model | 0 | 0 | met |
| qualifier_reset: unknown outputs after reset, Icarus | 0 | 0 | met |
| qualifier_route, derate: stock OpenROAD flow, sky130hd | 0 violations, at least 5% | 0, 5% | met |
| qualifier setup slack, slow / fast | at least 0 | 797.3 / 799.2 ns | met |
| qualifier hold slack, slow / fast | at least 0 | 0.695 / 0.208 ns | met |
| idle_slow_ramp: as idle, with a 1 ms supply ramp (project row) | 0 | 0 / 0 / 0 | met |
| noise: noise at OUT, 0.1 to 100 kHz, from `.noise` (project row) | at most 1.5 mV | 1.18 / 1.01 / 1.41 mV | met, an estimate |
| wake_en: WAKE after a -56 dBm burst 150 us after a bare EN edge, tt (project row) | at most 30 us | 16.0 us | met |
| false_wake: false WAKEs a day at the 3-sigma-low threshold, from the model with noise (project row) | at most 1 | 5.0e-35 / 5.2e-34 / 1.8e-35 | met, an estimate |
| bias_start and ota_settle at ss, 85 C, 1.62 V, from a bare EN edge (project rows) | at most 100 us | 25.7 us and 76.0 us | met |
| core_m56: VS_SIG - VS_REF at -56 dBm, detector core alone, tt | at least 0.39 mV | 0.421 mV | met, extracted |
| core_m56_corners: the same at every corner (stretch) | at least 0.39 mV | 0.421 / 0.483 / 0.354 mV | missed at ff, extracted |
| detector core DRC and LVS | zero errors, match | zero errors, match | met, 3534 um2 |

Other figures of the same run: the baseband swing at OUT is 35.4 / 38.2 /
31.7 mV at -56 dBm and 1.27 / 1.66 / 1.07 mV at -70 dBm. The OTA's high-pass
corner is 974 / 652 / 1478 Hz and its low-pass corner 21.3 / 17.3 / 26.2 kHz.
The match peaks at 434 MHz at every corner. The threshold spread over 30
samples has a sigma of 0.30 dB. The four planted faults were each caught:
`startup_open` by bias_start, `run_end_short` by qualifier_bench,
`comparator_units_lost` by false_wake (a comparator threshold that no
transient testbench can see, because ngspice devices are silent in transient),
and `sense_source_on_ref` by LVS.

The run took 79 minutes (4747 s) on 8 cores, with two more simulations running
beside it for most of its length. That is over the 45-minute aim and the
60-minute bound;
`doc/design_notes.rst` tables the cost of each bench and what was tried. Since
the qualifier's wrapper keeps trtol at 7, the RF benches read the detector's
response low (5.6% at -56 dBm on a short chain probe at tt against a finely
paced reference); the settings that read it within 2% cost 21 to 27% more
iterations in the burst, and the item is listed in `signoff/pending`.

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
