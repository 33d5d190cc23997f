# VASHI

VASHI is a hard-macro charge-pump LDO for SKY130. It holds 1.20 V from a 1.62 to 1.98 V rail at loads of 50 uA to
10 mA over -40 to 125 C, and it supplies the retimer and DSP domain of an optical-link transceiver. A production
tester starts a test mode that applies an on-chip load step and reads back a settling count.

The pass device is a pfet_01v8 whose gate (vg) is a high-impedance node. A cap_mim_m3_1 capacitor Cc couples that
gate to the output, so a droop on vout is copied onto vg with the ratio eta = Cc/(Cc+Cg) and the pass current rises
within the load edge. This AC-coupled high-impedance (ACHZ) gate loop is bang-bang and event-driven. Two
time-interleaved, auto-zeroed inverter comparators watch each threshold of a 20 mV dead zone around 1.2 V, and a
current-steering charge pump moves the gate between events. The pump current follows the pass current through a
replica of the pass device (about Ipass/20 down and Ipass/10 up, limited to 60 uA down and 48 uA up), and a
start-up latch gives the full down current and a boost of about 40 uA from enable until the output first reaches
the dead zone. A start clamp holds the output near ground from enable until the pass current passes about 150 uA,
so that the first fall of vg cannot pull the unpowered output below ground through Cc.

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
 en, pbias ──────────────────────────────────────────────────────────► start_clamp ────────────┤
 step_ctrl (SystemVerilog): clk start below above ─► load_on ─► test_load (switched nfet) ──────┘
```

The core (`cmp_pair`, `phase_gen` and `charge_pump`) is drawn by the klayout.db scripts in `layout/`, one a
block, with the few shared drawing helpers of `layout/draw.py`. The two comparators of each pair are mirrored about
a common axis, with identical placement of their input capacitors, reset switches and first stages. The pump's
mirror arrays are interdigitated with dummies at their ends, and the replica sits beside its cascode. The pictures
below are made by `make png` from the built GDS.

| Block       | Area (um2) | Picture                      |
|-------------|------------|------------------------------|
| cmp_pair    | 976        | `doc/layout/cmp_pair.png`    |
| phase_gen   | 1,335      | `doc/layout/phase_gen.png`   |
| charge_pump | 8,069      | `doc/layout/charge_pump.png` |

The pass device, Cc, ladder, test load and start clamp stay schematic, with the estimated wire loads of
`doc/conventions.rst`.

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

The figures below were made by one CI run of `.ci/run` on a clean clone of commit 796bf7c, which took 3,289 s
and gave SIGNOFF PASS for `cmp_pair`, `phase_gen` and `charge_pump` and SIGNOFF OPEN for `vashi`, with every
failing row listed in `signoff/pending`. In that run the three drawn blocks were simulated from their extracted
layouts (capacitance only) and the ladder, pass stage, test load and start clamp from their schematics with
estimated wire loads. signoff marks every row of this mixed netlist "on the schematic". The threshold-error row
ran its 30 mismatch samples on the extracted pair, and its cells give the mean less and plus three sigma. The table
was written by `doc/results_table.py` from that run's `spec/values.csv` and `spec/table.md`, whose status it copies.
A corner with several runs (enable phases) shows their range. A row marked pending stands in `signoff/pending` with
its reason, and a row marked stretch gates nothing.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| static_low | at least 1.17 V | 1.195 | 1.195 | 1.196 | met on the schematic |
| static_high | at most 1.23 V | 1.198 | 1.203 | 1.205 | met on the schematic |
| ripple | at most 30 mV | 0.5348 | 6.034 | 0.4011 | met on the schematic |
| undershoot | at most 200 mV | 194.9 | 156.4 | 241.5 | missed on the schematic, pending |
| recovery | at most 1000 ns | 524.9 | 614.4 | 474.6 | met on the schematic |
| quiescent | at most 140 uA | 48.05 | not specified | not specified | met on the schematic |
| threshold_error | -10 to 10 mV | 2.119 to 3.739 | 1.141 to 2.414 | 3.866 to 6.893 | met |
| test_count | -1 to 1 counts | -0.2258 | 0.001352 | 0.1313 | met on the schematic |
| coupling | at least 0.85 | 0.9529 | 0.9566 | 0.9482 | met on the schematic |
| function_typical | at most 30 mV | 6.399 | not specified | not specified | met on the schematic |
| function | at most 30 mV | 6.399 | 5.725 | 12.6 | met on the schematic |
| startup | at most 10 us | 3.583 | 4.95 | 2.354 | met on the schematic |
| settling | at most 30 mV | 0.0206 | 0.8703 | 18.8 | met on the schematic |
| model_undershoot | -25 to 25 mV | no bench yet | no bench yet | no bench yet | not measured, pending |
| logic_bench | at most 0 | no bench yet | not specified | not specified | not measured, pending |
| logic_checks | at least 1 | no bench yet | not specified | not specified | not measured, pending |
| logic_reset | at most 0 | no bench yet | not specified | not specified | not measured, pending |
| flow_route | at most 0 | no bench yet | not specified | not specified | not measured, pending |
| flow_setup | at least 0 ns | no bench yet | not specified | not specified | not measured, pending |
| flow_hold | at least 0 ns | no bench yet | not specified | not specified | not measured, pending |
| undershoot_stretch | at most 120 mV | 194.9 | not specified | not specified | missed on the schematic (stretch) |
| recovery_stretch | at most 500 ns | 524.9 | not specified | not specified | missed on the schematic (stretch) |
| hold_pulses | at most 0 | 0 | 0 | 0 | met |
| enable_phase | at most 10 us | 3.582 to 3.584 | 4.95 to 4.951 | 2.353 to 2.355 | met on the schematic |
| ripple_margin | at most 20 mV | 0.5348 | 6.034 | 0.4011 | met on the schematic |
| startup_floor | at least -0.1 V | -0.03274 | -0.03044 | -0.005773 | met on the schematic |
| startup_floor_phase | at least -0.1 V | -0.03275 to -0.03273 | -0.03044 to -0.03044 | -0.005855 to -0.005759 | met on the schematic |
| release_minimum_load | at least 0 mV | -185.2 | -167.5 | -200.4 | missed on the schematic, pending |
| tap_deviation | at most 2 mV | 10.57 | 8.015 | 13.64 | missed on the schematic, pending |

Each drawn block's own configuration judges its row on the extracted layout alone in the same run.

| Configuration | Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| `signoff/cmp_pair.toml` | threshold_error (mV) | 2.35 | 1.61 | 6.11 | -10 to 10 |
| `signoff/phase_gen.toml` | phase_gap (ns) | 5.50 | 7.90 | 4.34 | at least 1 |
| `signoff/charge_pump.toml` | pump_down (uA) | 55.2 | 43.1 | 68.2 | at least 30 |

The step and release benches of the same run also print the figures below, which no row bounds.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Gate swing dVg, 0.5 to 10 mA | mV | 195.9 | 155.6 | 247.9 |
| Coupling eta in the step | | 0.955 | 0.957 | 0.953 |
| Release recovery, 10 to 0.5 mA | ns | 775 | 921 | 769 |
| Release overshoot, 10 to 0.5 mA | mV | 185.4 | 150.6 | 226.9 |
| Margin to VrefH at re-entry | mV | 10.4 | 13.3 | 8.1 |
| Release overshoot, 10 mA to 50 uA | mV | 305.9 | 252.2 | 355.9 |
| Current from vref (static bench) | uA | 5.64 | 4.82 | 6.54 |

The undershoot at ff_hot misses its limit by 41.5 mV (`doc/failures/pass-gate-swing.rst`). The release to the
minimum load, the reference-tap deviation and the remaining parts of the specification (the model, the controller's
bench, reset test and flow, and the datasheet) are open, and `signoff/pending` gives each reason. Each block's
shortest bench was also run at the crossing corners outside CI (`doc/crossings.rst`).

## 4. Tools and commands

The project needs `signoff`, the sign-off command installed on the build machine. It runs the benches of each
configuration in `signoff/` at every corner and holds each figure to the specification, and for the drawn blocks
it also runs DRC (KLayout and Magic), LVS (netgen) and the capacitance extraction that the benches simulate. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`. The project also needs ngspice (with `vlnggen` and d_cosim), Verilator, Icarus
Verilog, Python 3 with numpy, scipy and pytest, and a Python with the klayout module for the layout scripts
(`$PYTHON_EXE` where it is set). The make targets install the Python packages, and `.ci/run` installs the other
tools with apt or pip where they are missing.

| Command          | What it does                                                                          |
|------------------|---------------------------------------------------------------------------------------|
| `make build`     | builds the controller library and writes `build/gds/CELL.gds` for each drawn block   |
| `make test`      | installs the Python packages, builds the controller library, runs the pytest suite   |
| `make signoff`   | runs `signoff run` on each configuration in `signoff/`                               |
| `make png`       | writes the layout pictures in `doc/layout/` from the built GDS                        |
| `make crossings` | runs each block's shortest bench at the crossing corners, outside CI                  |

`.ci/run` is what CI runs on a clean clone: it installs the tools, builds everything from source, runs `make test`,
prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## 5. Contents

| Folder       | Contents                                                                       |
|--------------|--------------------------------------------------------------------------------|
| `circuits/`  | one subcircuit a block, and the top `vashi_ldo.spice`                         |
| `benches/`   | plain ngspice decks, one a group of rows, and their shared includes           |
| `measure/`   | Python post scripts for the waveforms that the benches write                   |
| `layout/`    | klayout.db scripts of the drawn core and the picture script                   |
| `rtl/`       | `step_ctrl` and its co-simulation wrapper `step_ctrl_cosim`                   |
| `signoff/`   | the sign-off configurations, the locked limits and the pending list           |
| `crossings/` | the configuration of the crossing corners, run outside CI                     |
| `tests/`     | pytest suite of the measurements, the controller bench and the co-simulation, and the planted faults |
| `doc/`       | design review, schematic conventions, crossing results, notes on design failures, layout pictures, results-table script |
