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

All figures below come from the schematic: no block is drawn or extracted yet, and every block carries the
estimated wire loads of `doc/conventions.rst`. They were made by the CI run of `.ci/run` on a clean clone of commit
d5111e9, whose `signoff run` gave SIGNOFF FAIL only because the threshold_error row was not yet listed in
`signoff/pending`. The table was written by `doc/results_table.py` from that run's `spec/values.csv` and `spec/table.md`,
whose status it copies. A corner with several runs (enable phases) shows their range. A row marked pending stands
in `signoff/pending` with its reason, and a row marked stretch gates nothing.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| static_low | at least 1.17 V | 1.196 | 1.194 | 1.192 | met on the schematic |
| static_high | at most 1.23 V | 1.207 | 1.201 | 1.213 | met on the schematic |
| ripple | at most 30 mV | 0.06505 | 0.6387 | 29.01 | met on the schematic |
| undershoot | at most 200 mV | 193.6 | 156 | 239.2 | missed on the schematic, pending |
| recovery | at most 1000 ns | 521.6 | 586.7 | 475.9 | met on the schematic |
| quiescent | at most 140 uA | 46.74 | not specified | not specified | met on the schematic |
| threshold_error | -10 to 10 mV | no figure | no figure | no figure | not measured, pending |
| test_count | -1 to 1 counts | -0.2541 | 0.2972 | -0.5608 | met on the schematic |
| coupling | at least 0.85 | 0.9529 | 0.9566 | 0.9482 | met on the schematic |
| function_typical | at most 30 mV | 9.588 | not specified | not specified | met on the schematic |
| function | at most 30 mV | 9.588 | 7.776 | 15.18 | met on the schematic |
| startup | at most 10 us | 3.23 | 4.497 | 2.093 | met on the schematic |
| settling | at most 30 mV | 0.0193 | 0.2427 | 23.76 | met on the schematic |
| model_undershoot | -25 to 25 mV | no bench yet | no bench yet | no bench yet | not measured, pending |
| logic_bench | at most 0 | no bench yet | not specified | not specified | not measured, pending |
| logic_checks | at least 1 | no bench yet | not specified | not specified | not measured, pending |
| logic_reset | at most 0 | no bench yet | not specified | not specified | not measured, pending |
| flow_route | at most 0 | no bench yet | not specified | not specified | not measured, pending |
| flow_setup | at least 0 ns | no bench yet | not specified | not specified | not measured, pending |
| flow_hold | at least 0 ns | no bench yet | not specified | not specified | not measured, pending |
| undershoot_stretch | at most 120 mV | 193.6 | not specified | not specified | missed on the schematic (stretch) |
| recovery_stretch | at most 500 ns | 521.6 | not specified | not specified | missed on the schematic (stretch) |
| hold_pulses | at most 0 | 0 | 0 | 0 | met on the schematic |
| enable_phase | at most 10 us | 3.228 to 3.23 | 4.497 to 4.499 | 2.093 to 2.095 | met on the schematic |

The threshold_error row has no figure, because one of its 90 mismatch runs (ss_cold, sample 8) gave no single
threshold (`doc/failures/comparator-alternating.rst`). The other 89 samples of the same run give thresholds of 1.1
to 5.0 mV, and the mean plus three standard deviations is 3.0 mV at tt, 4.3 mV at ss_cold (29 samples) and 4.6 mV
at ff_hot. The ripple at ff_hot is 29.0 mV peak to peak at 500 uA, within 1 mV of its limit, while the other loads
stay under 0.1 mV there.

The quiescent row is specified at tt alone. Schematic `signoff sim` runs of the same bench at the other corners
give 34.5 uA at ss_cold and 66.9 uA at ff_hot, with 4.9 and 6.6 uA drawn from vref (5.7 uA at tt).

The step bench also prints the figures below, which no row bounds. They come from the same CI run.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Gate swing dVg, 0.5 to 10 mA | mV | 196.2 | 155.6 | 248.8 |
| Coupling eta in the step |  | 0.9648 | 0.9582 | 0.9647 |
| Release recovery, 10 to 0.5 mA | ns | 760.7 | 906.5 | 757.2 |
| Release overshoot | mV | 184.6 | 150.4 | 225.7 |
| Margin to VrefH at re-entry | mV | 13.04 | 12.93 | 11.42 |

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
