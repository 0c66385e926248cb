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

RESULTS_TABLE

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
Icarus shim, Yosys with read_slang, Icarus Verilog, Verilator, the sky130A kit
under `PDK_ROOT`, and `signoff`, the sign-off command that judges every row of
the specification. Only a run of `signoff` whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

On a fresh machine:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the qualifier from source (synthesis and the cosimulation
model), lints it, runs the project's own tests, runs `signoff run
signoff/lesvane.toml` whole, and prints `signoff/pending`. `make demo` runs the
-56 dBm chain at the typical corner and plots OUT and WAKE.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, and `lesvane.spice`, the top level that the testbenches include |
| `rtl/` | the wake qualifier |
| `bench/` | the ngspice testbenches, the off-core front end, and block decks under `bench/block/` |
| `tb/` | the qualifier's cosimulation wrapper |
| `flow/` | synthesis of the qualifier and its SPICE writer |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, block notes |
| `tests/` | the project's own tests, their cases, and the planted faults |
