# VASHI

VASHI is a hard-macro charge-pump LDO for SKY130. It holds 1.20 V from a 1.62 to 1.98 V rail at loads of 50 uA to
10 mA over -40 to 125 C, and it supplies the retimer and DSP domain of an optical-link transceiver. A production
tester starts a test mode that applies an on-chip load step and reads back a settling count.

The pass device is a pfet_01v8 whose gate (vg) is a high-impedance node. A cap_mim_m3_1 capacitor Cc couples that
gate to the output, so a droop on vout is copied onto vg with the ratio eta = Cc/(Cc+Cg) and the pass current rises
within the load edge. This AC-coupled high-impedance (ACHZ) gate loop is bang-bang and event-driven. Two
time-interleaved, auto-zeroed inverter comparators watch each threshold of a 20 mV dead zone around 1.2 V, and a
current-steering charge pump moves the gate between events. The pump current follows the pass current through a
replica of the pass device (about Ipass/10, limited to 60 uA down and 48 uA up), and a start-up latch gives the
full down current and a boost of about 40 uA from enable until the output first reaches the dead zone.

## 1. Block diagram

Every block is a hand-written SPICE subcircuit in `circuits/`. The top `circuits/vashi_ldo.spice` only wires them
together.

```
                 vin ──────────────────────────────────────┬───────────────────────┐
                                                           │                       │
 vref ─► ref_ladder ─► vref_hi ─► cmp_pair (hi) ─► above ──┐                       │
  1.25 V (res_high_po) vref_lo ─► cmp_pair (lo) ─► below ──┤                       │
                          ▲                                ▼                       ▼
 clk ──► phase_gen ─► az1 az2 live1 live2           charge_pump ──► vg ──► pass_stage ──► vout ─┬─ 200 pF, load
 en  ──► phase_gen, cmp_pair, charge_pump           (mirror bias,          (pfet + Cc)          │
                                                     replica, latch)                            │
 step_ctrl (SystemVerilog): clk start below above ─► load_on ─► test_load (switched nfet) ──────┘
```

## 2. Ports

The macro `vashi_ldo` has the following ports. Logic ports swing from vss to vin.

| Port    | Direction | Description                                          |
|---------|-----------|------------------------------------------------------|
| vin     | supply    | 1.62 to 1.98 V input rail                            |
| vss     | ground    | ground                                               |
| vout    | output    | 1.20 V, 200 pF off-macro, 50 uA to 10 mA             |
| vref    | input     | 1.25 V bench reference                               |
| clk     | input     | 10 MHz clock for the phases and the controller      |
| en      | input     | enable, active high                                  |
| load_on | input     | test-load switch, driven by `step_ctrl`              |
| above   | output    | vout above VrefH (1.21 V), to `step_ctrl`            |
| below   | output    | vout below VrefL (1.19 V), to `step_ctrl`            |

## 3. Results

RESULTS_TABLE

## 4. Tools and commands

The project needs `signoff`, the sign-off command installed on the build machine, which runs the benches of
`signoff/vashi.toml` at every corner and holds each figure to the specification. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It
also needs ngspice (with `vlnggen` and d_cosim), Verilator, Icarus Verilog and Python 3 with numpy, scipy and
pytest, which the make targets install.

Two commands do all the set-up on a fresh machine:

| Command        | What it does                                                               |
|----------------|----------------------------------------------------------------------------|
| `make signoff` | installs the Python packages, builds the controller library, runs `signoff run` on each configuration |
| `make test`    | installs the Python packages, builds the controller library, runs the pytest suite |

`.ci/run` is what CI runs on a clean clone: it installs the tools, builds everything from source, runs `make test`,
prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## 5. Contents

| Folder       | Contents                                                                       |
|--------------|--------------------------------------------------------------------------------|
| `circuits/`  | one subcircuit a block, and the top `vashi_ldo.spice`                         |
| `benches/`   | plain ngspice decks, one a group of rows                                      |
| `measure/`   | Python post scripts for the waveforms that the benches write                   |
| `rtl/`       | `step_ctrl` and its co-simulation wrapper `step_ctrl_cosim`                   |
| `signoff/`   | the sign-off configuration, the locked limits and the pending list            |
| `tests/`     | pytest suite of the measurements, the controller bench and the co-simulation  |
| `doc/`       | design review, schematic conventions and notes on design failures             |
