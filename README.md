# VASHI

VASHI is a hard-macro charge-pump LDO for SKY130. It holds 1.20 V from a 1.62 to 1.98 V rail at loads of 50 uA to
10 mA over -40 to 125 C, and it supplies the retimer and DSP domain of an optical-link transceiver. A production
tester starts a test mode that applies an on-chip load step and reads back a settling count.

The pass device is a pfet_01v8 whose gate (vg) is a high-impedance node. A cap_mim_m3_1 capacitor Cc couples that
gate to the output, so a droop on vout is copied onto vg with the ratio eta = Cc/(Cc+Cg) and the pass current rises
within the load edge. This AC-coupled high-impedance (ACHZ) gate loop is bang-bang and event-driven. Two
time-interleaved, auto-zeroed inverter comparators watch each threshold of a 20 mV dead zone around 1.2 V, and a
current-steering charge pump moves the gate between events. The pump current follows the pass current through a
replica of the pass device, about Ipass/20 down and Ipass/10 up, and is limited to 55.2, 43.1 and 68.2 uA down and
45.1, 33.2 and 57.1 uA up at tt, ss_cold and ff_hot. A start-up latch gives the full down current and a boost of
about 40 uA from enable until the output first reaches the dead zone. A start clamp holds the output near ground
from enable until the pass current passes about 150 uA, so that the first fall of vg cannot pull the unpowered
output below ground through Cc.

A continuous-time transient assist acts only far outside the dead zone. Its droop half trips below a ladder tap of
1.16 V and sources current into vout with a matched sink from vg, and its release half trips above a tap of 1.24 V
and shunts vout with a matched source into vg, so that neither half regenerates through Cc. A small `bias_ready`
block holds the pump's requests in the start-up direction until the comparator bias is up.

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
 above, below, nbias ─► bias_ready ─► up, dn to charge_pump (held in the start-up direction until the bias is up)
 vout, vref_droop, vref_rise ─► transient_assist ─► vg (droop sink, release source), vout (source, shunt)
```

## 2. Results

<!-- results: written by doc/datasheet.py, not by hand -->
This table is written by `doc/datasheet.py` from the same sign-off run folders as the datasheet.
It gives every row of the macro and of its drawn blocks with its limit, its figure at each corner
and its status, and names the netlist and the run of each figure.

| Row                            | Limit           | tt                   | ss_cold              | ff_hot               | Status           | Netlist and run                                   |
|--------------------------------|-----------------|----------------------|----------------------|----------------------|------------------|---------------------------------------------------|
| static_low                     | at least 1.17 V | 1.195                | 1.193                | 1.194                | met              | extracted core, CI run of a6e3160                 |
| static_high                    | at most 1.23 V  | 1.199                | 1.202                | 1.205                | met              | extracted core, CI run of a6e3160                 |
| ripple                         | at most 30 mV   | 0.1006               | 0.2423               | 0.7123               | met              | extracted core, CI run of a6e3160                 |
| undershoot                     | at most 200 mV  | 189.9                | 156.5                | 224                  | not met, pending | extracted core, CI run of a6e3160                 |
| recovery                       | at most 1000 ns | 178.4                | 248.9                | 84.25                | met              | extracted core, CI run of a6e3160                 |
| quiescent                      | at most 140 uA  | 60.7                 | --                   | --                   | met              | extracted core, CI run of a6e3160                 |
| threshold_error                | -10 to 10 mV    | 1.555 to 3.969       | 0.9382 to 3.162      | 3.137 to 6.045       | met              | extracted layout, CI run of a6e3160               |
| test_count                     | -1 to 1 counts  | 0.3348               | -0.5804              | 0.2182               | met              | extracted core, CI run of a6e3160                 |
| coupling                       | at least 0.85   | 0.9529               | 0.9566               | 0.9482               | met              | schematic, CI run of a6e3160                      |
| function_typical               | at most 30 mV   | 17.56                | --                   | --                   | met              | extracted core, CI run of a6e3160                 |
| function                       | at most 30 mV   | 17.56                | 15.39                | 16.98                | met              | extracted core, CI run of a6e3160                 |
| startup                        | at most 10 us   | 3.583                | 4.952                | 2.341                | met              | extracted core, CI run of a6e3160                 |
| settling                       | at most 30 mV   | 0.02633              | 0.02188              | 1.433                | met              | extracted core, CI run of a6e3160                 |
| model_undershoot               | -25 to 25 mV    | -6.475               | -8.629               | -5.939               | met              | model and extracted core, CI run of a6e3160       |
| logic_bench                    | at most 0       | 0                    | --                   | --                   | met              | RTL and model, CI run of a6e3160                  |
| logic_checks                   | at least 1      | 786                  | --                   | --                   | met              | RTL and model, CI run of a6e3160                  |
| logic_reset                    | at most 0       | 0                    | --                   | --                   | met              | RTL and model, CI run of a6e3160                  |
| flow_route                     | at most 0       | 0                    | --                   | --                   | met              | routed controller, CI run of a6e3160              |
| flow_setup                     | at least 0 ns   | 9.399                | --                   | --                   | met              | routed controller, CI run of a6e3160              |
| flow_hold                      | at least 0 ns   | 0.165                | --                   | --                   | met              | routed controller, CI run of a6e3160              |
| undershoot_stretch             | at most 120 mV  | 189.9                | --                   | --                   | stretch, not met | extracted core, CI run of a6e3160                 |
| recovery_stretch               | at most 500 ns  | 178.4                | --                   | --                   | stretch, met     | extracted core, CI run of a6e3160                 |
| overrun_margin                 | at least 0 mV   | 8.186                | 11.28                | 2.153                | met              | extracted core, CI run of a6e3160                 |
| matrix_crossings               | at most 1       | 0                    | 1                    | 0                    | met              | extracted core, CI run of a6e3160                 |
| matrix_settled                 | at most 0       | 0                    | 1                    | 0                    | not met, pending | extracted core, CI run of a6e3160                 |
| release_minimum_load           | at least 0 mV   | 8.54                 | -17.59               | 13.57                | not met, pending | extracted core, CI run of a6e3160                 |
| release_minimum_load_crossing  | at most 0       | 0                    | 0                    | 0                    | met              | extracted core, CI run of a6e3160                 |
| release_overshoot              | at most 250 mV  | 258.1                | 217                  | 298.3                | not met, pending | extracted core, CI run of a6e3160                 |
| assist_quiet                   | at most 0       | 0                    | 0                    | 0                    | met              | extracted core, CI run of a6e3160                 |
| hold_pulses                    | at most 0       | 0                    | 0                    | 0                    | met              | extracted layout, CI run of a6e3160               |
| enable_phase                   | at most 10 us   | 3.582 to 3.584       | 4.952 to 4.953       | 2.341 to 2.344       | met              | extracted core, CI run of a6e3160                 |
| ripple_margin                  | at most 20 mV   | 0.1006               | 0.2423               | 0.7123               | met              | extracted core, CI run of a6e3160                 |
| startup_floor                  | at least -0.1 V | -0.03268             | -0.03043             | 0.001781             | met              | extracted core, CI run of a6e3160                 |
| startup_floor_phase            | at least -0.1 V | -0.03272 to -0.03268 | -0.03044 to -0.03043 | 0.001726 to 0.001794 | met              | extracted core, CI run of a6e3160                 |
| model_coupling                 | at least 0.85   | 0.9529               | 0.9566               | 0.9482               | met              | model and extracted core, CI run of a6e3160       |
| tap_deviation                  | at most 2 mV    | 9.8                  | 7.079                | 11.25                | not met, pending | extracted core, CI run of a6e3160                 |
| assist_idle                    | at most 10 uA   | 7.927                | --                   | --                   | met              | extracted layout and schematic, CI run of a6e3160 |
| assist_leakage                 | at most 1 uA    | 4.884e-06            | 9.361e-06            | 0.04823              | met              | extracted layout and schematic, CI run of a6e3160 |
| assist_margin_droop            | at least 5 mV   | 29.05                | 30.5                 | 16.79                | met              | extracted layout and schematic, CI run of a6e3160 |
| assist_margin_release          | at least 5 mV   | 20.41                | 20.09                | 20.63                | met              | extracted layout and schematic, CI run of a6e3160 |
| assist_margin_droop_mismatch   | at least 5 mV   | not run              | not run              | not run              | not run          | extracted layout and schematic, CI run of a6e3160 |
| assist_margin_release_mismatch | at least 5 mV   | not run              | not run              | not run              | not run          | extracted layout and schematic, CI run of a6e3160 |
| charge_pump pump_down          | at least 30 uA  | 55.18                | 43.14                | 68.25                | met              | extracted layout, CI run of a6e3160               |
| charge_pump pump_up            | 32.5 to 67.5 uA | 45.14                | 33.25                | 57.08                | met              | extracted layout, CI run of a6e3160               |
| cmp_pair threshold_error       | -10 to 10 mV    | 2.745                | 1.82                 | 5.794                | met              | extracted layout, CI run of a6e3160               |
| phase_gen phase_gap            | at least 1 ns   | 5.498                | 7.899                | 4.335                | met              | extracted layout, CI run of a6e3160               |
<!-- end of results -->

The figures above come from the CI run of a6e3160, one run of `.ci/run` on a clean clone of that commit.
`make datasheet` writes the table from the sign-off's run folders (`build/signoff/NAME/`, one for each
configuration), together with the datasheet, `doc/datasheet.rst`, which also gives the electrical characteristics,
the test mode, the main curves, the layout and what is estimated. "Extracted core" means the whole circuit with the
three drawn blocks from their extracted layouts (capacitance only) and the other blocks from their schematics, which
signoff labels "on the schematic" in its own tables. "Extracted layout" means a drawn block alone.

The rows that are not met stand in `signoff/pending` with their reasons. The undershoot is 224 mV at ff_hot against
200 mV. The row also fails at 125 C with typical and slow transistors and at 1.62 V, outside the signed-off corners,
because the pass gate's swing dVg is set by temperature: runs outside CI of the whole circuit with the extracted
core gave 228.5 to 231.6 mV at 125 C (`doc/failures/pass-gate-swing.rst`). After a release from 10 mA to 50 uA the
output overshoots by up to 298.3 mV against 250 mV, and at ss_cold it is still 17.6 mV above VrefH 3 us later
(`doc/failures/release-minimum-load.rst`). The reference taps move by 7.1 to 11.3 mV through the step and release
against the project's 2 mV (`doc/failures/tap-kick.rst`). The two mismatch rows of the assist's thresholds show as
not run in that CI run and stand there with the figures of `signoff sim` runs of the assist bench. Two budgets of
the plan for the extracted phase generator, mismatch runs of the hold bench, the test mode at more than one clock
phase and the CPU budget of CI are also listed there. Each block's shortest bench was also run at the crossing
corners outside CI (`doc/crossings.rst`), and the records that are too long for CI run on the model
(`doc/model-records.rst`).

## 3. Ports

The macro `vashi_ldo` has the following ports. Logic ports swing from vss to vin.

| Port    | Direction | Description                                                                                     |
|---------|-----------|-------------------------------------------------------------------------------------------------|
| vin     | supply    | 1.62 to 1.98 V input rail                                                                       |
| vss     | ground    | ground                                                                                          |
| vout    | output    | 1.20 V, 200 pF off-macro, 50 uA to 10 mA                                                        |
| vref    | input     | 1.25 V bench reference                                                                          |
| clk     | input     | 10 MHz clock for the phases and the controller                                                  |
| en      | input     | enable, active high; must rise only once vin is in range and stay low until vout has discharged |
| load_on | input     | test-load switch, driven by `step_ctrl`                                                         |
| above   | output    | vout above VrefH (1.21 V), to `step_ctrl`                                                       |
| below   | output    | vout below VrefL (1.19 V), to `step_ctrl`                                                       |

## 4. Layout

The core (`cmp_pair`, `phase_gen` and `charge_pump`) is drawn by the klayout.db scripts in `layout/`, one a
block, with the few shared drawing helpers of `layout/draw.py`. The two comparators of each pair are mirrored about
a common axis, with identical placement of their input capacitors, reset switches and first stages. The pump's
mirror arrays are interdigitated with dummies at their ends, and the replica sits beside its cascode. The pictures
below are made by `make png` from the built GDS.

| Block       | Area (um2) | Picture                      |
|-------------|------------|------------------------------|
| cmp_pair    | 1,249      | `doc/layout/cmp_pair.png`    |
| phase_gen   | 1,335      | `doc/layout/phase_gen.png`   |
| charge_pump | 8,069      | `doc/layout/charge_pump.png` |

The pass device, Cc, ladder, test load and start clamp stay schematic, with the estimated wire loads of
`doc/conventions.rst`.

## 5. Tools and commands

The project needs `signoff`, the sign-off command installed on the build machine. It runs the benches of each
configuration in `signoff/` at every corner and holds each figure to the specification, and for the drawn blocks
it also runs DRC (KLayout and Magic), LVS (netgen) and the capacitance extraction that the benches simulate. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`. The project also needs ngspice (with `vlnggen` and d_cosim), Verilator, Icarus
Verilog, the OpenROAD flow scripts of the kit (`$FLOW_HOME`) for the controller's flow, Python 3 with numpy,
scipy and pytest (and matplotlib for the datasheet's curves), and a Python with the klayout module for the layout
scripts (`$PYTHON_EXE` where it is set). The make targets install the Python packages, and `.ci/run` installs the other
tools with apt or pip where they are missing.

| Command              | What it does                                                                                      |
|----------------------|---------------------------------------------------------------------------------------------------|
| `make build`         | builds the controller library and writes `build/gds/CELL.gds` for each drawn block                |
| `make test`          | installs the Python packages, builds the controller library, runs the pytest suite                |
| `make signoff`       | runs `signoff run` on each configuration in `signoff/`                                            |
| `make png`           | writes the layout pictures in `doc/layout/` from the built GDS                                    |
| `make crossings`     | runs each block's shortest bench at the crossing corners, outside CI                              |
| `make model-params`  | fits the model at tt and writes its committed parameters                                          |
| `make model-records` | runs the 5 ms records on the model and writes `doc/model-records.rst`, outside CI                 |
| `make flow`          | runs the controller through the stock OpenROAD flow into `build/flow`                             |
| `make datasheet`     | writes the datasheet's tables and curves and the README's results from the sign-off's run folders |

`.ci/run` is what CI runs on a clean clone: it installs the tools, builds everything from source, runs `make test`,
prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## 6. Contents

| Folder       | Contents                                                                       |
|--------------|--------------------------------------------------------------------------------|
| `circuits/`  | one subcircuit a block, and the top `vashi_ldo.spice`                         |
| `benches/`   | plain ngspice decks, one a group of rows, their shared includes, and the controller's Icarus benches |
| `measure/`   | Python post scripts for the waveforms that the benches write                   |
| `layout/`    | klayout.db scripts of the drawn core and the picture script                   |
| `rtl/`       | `step_ctrl` and its co-simulation wrapper `step_ctrl_cosim`                   |
| `model/`     | real-number model of the loop, its fitting and its sign-off bench             |
| `flow/`      | ORFS configuration, constraints and flow script of `step_ctrl`                |
| `signoff/`   | the sign-off configurations, the locked limits and the pending list           |
| `crossings/` | the configuration of the crossing corners, run outside CI                     |
| `tests/`     | pytest suite of the measurements, the fitting, the flow and logic scripts and the co-simulation, and the planted faults |
| `doc/`       | datasheet and its script, design review, schematic conventions, crossing results, model records, notes on design failures, layout pictures |
