# sasskinlog

sasskinlog is the skin-conductance channel of a wearable electrodermal-activity chip, in SKY130 with 1.8 V devices. A transimpedance amplifier turns the skin current into a voltage across its 25 kOhm feedback resistor, a 2.00 pF storage capacitor samples that voltage, and a serial passive switched-capacitor cell shares the stored charge with a 1/51 dosing capacitor until the stored voltage falls below 16 mV. The number of shares is an 8-bit logarithmic code, 2.00% of conductance a step from 2 to 50 uS:

    N = floor( ln(V0 / 16 mV) / ln(51/50) )      V0 = G x 0.4 V x 25 kOhm

which gives 11, 57 and 173 at 2, 5 and 50 uS.

```
  far electrode           +-------------- Rf 25 kOhm --------------+
  vcm - 0.4 V             |                                        |
      |                   |      sas_tia                           |
  1 kOhm + 1/G || 47 nF   +----[-]                                 |
      |                   |        >--------------------------------+---- out
  elec +------------------+ vcm-[+]
                          |
                          in                                       out
                          |                                         |
                         bot ==== storage 2.00 pF (50 x 40 fF) ==== stor --share-- dose --empty-- vcm
                          |                                         |           |
                          ref -- vcm                                |       35 fF to vcm
                                                                    |
                                            vth --[ sas_preamp ]----+
                                                  [ sas_latch  ]<-- strobe
                                                        |
                                                       cmp --> sas_ctrl --> code[7:0], eoc, busy
                                                                   |
                            in, out, ref, share, empty, strobe <---+  (sky130_fd_sc_hd buffer and inverter a switch)
```

| Block | Schematic | Contents |
|---|---|---|
| `sas_tia` | `xschem/sas_tia.sch` | two-stage Miller amplifier, NMOS input pair, 25 kOhm res_high_po feedback, bias diode for `ibias` |
| `sas_tgate` | `xschem/sas_tgate.sch` | transmission gate with half-size dummies on their own inverters, for `share` and `empty` |
| `sas_tgate_lvt` | `xschem/sas_tgate_lvt.sch` | the same with nfet_01v8_lvt and pfet_01v8_lvt devices, for `in` and `ref`, which pass vcm at 1.62 V and -20 C |
| `sas_tgate_out` | `xschem/sas_tgate_out.sch` | the same with an nfet_01v8_lvt and a standard pfet_01v8 of L 0.18 um, for `out`, whose open p device must not leak from the amplifier output into `stor` at 1.62 V and 70 C |
| `sas_cell` | `xschem/sas_cell.sch` | 50 storage units of 40 fF and one dosing unit in cap_mim_m3_1, each its own instance, and five switches (`in`, `out` and `ref` as three gates each) |
| `sas_preamp` | `xschem/sas_preamp.sch` | preamplifier with nfet_01v8_lvt input followers on `stor` and `vth`, a PMOS gain pair whose tail is held by MIM and nfet gates and started at power-up, and resistive common-mode feedback with lead capacitors |
| `sas_latch` | `xschem/sas_latch.sch` | StrongARM latch and SR latch |
| `sas_core` | `xschem/sas_core.sch` | cell, preamplifier, latch, local decoupling of vcm, RC filter of vth (0.25 MOhm, 2.05 pF) |
| `sasskinlog` | `xschem/sasskinlog.sch` | amplifier, core and the kit's gate drivers |
| `sas_ctrl` | `rtl/sas_ctrl.sv` | Idle, Sample (10 clocks), Transfer, four-phase cycles, count, end of conversion |

## Results

The figures below were made by the `signoff run` of `signoff/sasskinlog.toml` and `signoff/sas_core.toml` in `.ci/run` on a clean clone of commit 52c197c with an empty HOME, whose reports are `build/signoff/sasskinlog/report.json` and `build/signoff/sas_core/report.json`. `sas_core` is simulated from its extracted layout (capacitance only), and the amplifier, the gate drivers and the logic from their schematics and netlists. CPU times are in `doc/cpu.rst`. Rows not met are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| codes at 2, 5, 50 uS (`conversion`) | ideal 11, 57, 173 at tt | 12, 57, 172 | 16, 61, 178 | 6, 52, 168 |
| `codes_typical`, worst distance | 3 codes or less, tt | 1 | | |
| `code_span`, 5 uS minus 2 uS | 43 to 49 | 45 | 45 | 46 |
| `span_upper`, 50 uS minus 5 uS | 111 to 121 | 115 | 117 | 116 |
| `code_span_offset`, vth 2.7 mV high (own row) | 43 or more | 46 | 45 | 44 |
| `step` (`step` bench, three parts of the range) | 1.94 to 2.06 % | 1.987 to 2.011 | 1.982 to 2.000 | 1.971 to 1.994 |
| `step_high` (`sas_core.toml`, above 200 mV) | 1.94 to 2.06 % | 1.988 | 1.981 | 1.995 |
| V* of the cell, whole ramp (design budget 0.2 mV) | | **-0.32** mV | **-0.35** mV | **+0.35** mV |
| V* below 50 mV (`vstar_low_mv`) | | **-0.28** mV | -0.06 mV | -0.12 mV |
| `comparator_offset`, sigma of 30 samples | 1.5 mV or less | 0.516 | | |
| `comparator_offset_3sigma`, mean and 3 sigma (own row) | within 2.5 mV | | | -1.35 to 1.88 |
| `comparator_noise` (stretch, `.noise` estimate with the core's vth filter) | 150 uV or less | 89.8 | 74.0 | 106.1 |
| `ripple`, code moved, edges on rising clock edges | 1 or less | 0 | 1 | 1 |
| `ripple_falling` (own row), edges on falling clock edges, 2 uS | 1 or less | 1 | 0 | 1 |
| `ripple_early` (own row), edges 5 ns before falling clock edges | 1 or less | 1 | 0 | 1 |
| `ripple_window_rising` (own row), one rising edge at each 10 ns from 110 ns before to 150 ns after `out` opens, 2 uS | 1 or less | 0 | 0 | 1 |
| `ripple_window_falling` (own row), the same with a falling edge | 1 or less | 0 | 0 | 1 |
| `phase_margin`, worst of 2 and 50 uS | 55 deg or more | 81.3 | 84.3 | 71.9 |
| `preamp_cm_margin` | 55 deg or more | 73.3 | 75.1 | 71.5 |
| `supply_current`, at 5 uS, sensor excluded | 130 uA or less, tt | 91.6 | | |
| `over_range` (own row), vth below vcm | exactly 255 | 255 | | |
| `conformance`, model at 2 to 50 uS | 3 codes or less (stretch 2) | 0.34 | 0.64 | 0.10 |
| `model_agreement`, model against transistors at 2 and 5 uS | 1 code or less | 0 | 0 | 0 |
| `logic_bench` failures and `logic_reset` unknown outputs (Icarus) | 0 | 0, 0 | | |
| `flow_violations`, `setup_slack`, `hold_slack` (`flow/run.sh`) | 0, 0 ns or more | 0, 17.215, 0.2395 | | |

The supply current adds the channel's current over a conversion at 5 uS, with the logic in `d_cosim`, to the charge that the synthesised logic draws as the kit's transistor-level cells in a short run of its own (86.1 and 5.6 uA at tt). The drawn core passes DRC in both decks and LVS, and its planted layout and dosing-unit faults are caught. The whole channel also converts on the extracted core at the four crossings of the specification's ranges (`make crossings`), where the spans and the step meet their rows; at ss, 1.62 V, -20 C with the resistors and capacitors low the 2 uS code reads 0, which is listed. Design failures and their fixes are in `doc/failures.rst`, the missed rows' attempts in `doc/attempts/`, the design benches in `doc/design_benches.rst`, the crossings in `doc/crossings.rst`, the mismatch runs in `doc/mismatch.rst`, the extracted parasitics in `doc/extraction.rst`, and the review findings with their covering runs in `doc/design_review.rst`.

The datasheet, `doc/datasheet.rst`, gives every row at each corner with its source and run, the usable ceiling, the conversion time, power-up, repeated conversions and the rows still missed.

## Model

`model/sas_model.sv` is a timed real-number model of the analog channel under the same `rtl/sas_ctrl.sv`. The `model` bench takes its parameters (transimpedance, sampling gain and injection, zeta and V* of each part of the range, the comparator's threshold and the supply's effect at the sampling instant and at the strobe) from four decks run on the extracted core at the same corner (the fourth counts shares as a conversion does and gives the switch supply's recovery, V* before the strobes and the comparator's lag), runs it at 2, 5, 10, 20 and 50 uS, and converts at 2 and 5 uS on transistors in the same bench. `make model-records` writes the 200-point transfer curve and the ripple sweep at the three corners. The equations, parameters and records are in `doc/model.rst`.

## Layout

`sas_core` is drawn in Magic by `layout/sas_core.tcl`, which sources one script for each part (`sas_cell.tcl`, `sas_preamp.tcl`, `sas_latch.tcl`), places the kit's own devices with `magic::gencell` and draws every wire. The cell's 50 storage units and the dosing unit sit in a 7 x 13 array on one pitch, with the dosing unit at the centre of the storage units, the four core corners and an outer ring as dummies. `share` and `empty` sit under the array beside the dosing unit, so that `dose` rises through one via stack to its plate, and the other switches form a row below the array. The preamplifier's followers and cascodes sit in their own isolated p-wells in one deep n-well on the filtered supply, the followers and the PMOS pair are common-centroid with dummies, and the StrongARM is mirrored about its axis. Above the cell, two 20 um MIM units decouple vcm, and two more with two 21 um units and a res_high_po filter vdd for the cell's switches (`vdd_pair`, for `share` and `empty`), beside the filter of the other switches (`vdd_sw`). Right of the preamplifier, above the latch, two 22.5 um MIM units and a res_high_po filter `vth`, so that at a strobe the follower on `vth` sees the same gate impedance as the one on the floating `stor` and a supply edge that moves both follower outputs stays common mode. Right of the latch, twelve 22 um MIM units (about 12 pF) with an nfet_01v8 gate of 20 x 20 um under each (37 pF in inversion) hold the preamplifier's gain-stage tail to vss, so that a supply edge moves the tail and, through the gain pair, the follower under the floating `stor` by a fraction of a millivolt. Below the latch, three small devices charge the tail from vdd at power-up while the gain pair carries no current. A metal2 plate of `stor` lies under every unit of the array, over a metal1 plate tied to the unit's bottom plate, to balance the fixed capacitance on `dose` so that the step holds over the MIM corner (`doc/extraction.rst`). `signoff/sas_core.toml` judges the drawn core alone (DRC, LVS, extraction and the step above 200 mV at every corner), and the channel configuration simulates the extracted core in every bench that holds it. The picture below is written from the GDS by `make layout-png`.

![sas_core layout](doc/sas_core_layout.png)

## Control logic

`sas_ctrl` is taken through the stock OpenROAD flow on sky130hd by `flow/run.sh`, with a 100 ns clock, 30% utilisation and a 5% derate. The flow repairs at two corners at once (ss at 1.60 V and -40 C, ff at 1.95 V and -40 C), and the routed design is then timed with its extracted parasitics at each corner alone. A run of `make flow` gave no routing, antenna or electrical violation, a worst setup slack of 17.215 ns (slow corner, `cmp` into `count`) and a worst hold slack of 0.2395 ns (fast corner). The setup figure follows from the 30 ns that the SDC allows the latch after the strobe's falling edge. The picture below is copied from the flow by `make flow-png`.

![sas_ctrl routed](doc/sas_ctrl_routed.png)

## Setting up and running

The project needs `xschem`, `ngspice` with XSPICE `d_cosim`, `iverilog` and `vvp`, `yosys`, `magic`, `netgen` and `klayout`, Python 3 with `pytest` and `numpy`, the SKY130 kit under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` with ImageMagick's `convert` for the routed picture. The pictures made outside CI also need `matplotlib` and `rsvg-convert` (Debian's librsvg2-bin). It also needs `signoff`, the sign-off command of this machine, which judges every row against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

    make sim-conversion   # netlists and logic, then one conversion at 2, 5 and 50 uS at tt, printing the codes
    make layout           # sas_core drawn in Magic from layout/sas_core.tcl into build/layout
    make test             # netlists, logic, layout, unit tests, signoff run on every configuration, open items
    make crossings        # design benches at the crossings of the ranges, outside CI (doc/crossings.rst)
    make mismatch         # 30-seed runs of the step and the amplifier offset, outside CI (doc/mismatch.rst)
    make layout-png       # doc/sas_core_layout.png from the drawn core
    make flow             # sas_ctrl through the OpenROAD flow into build/flow, printing violations and slacks
    make flow-png         # doc/sas_ctrl_routed.png from the routed logic
    make schematic-png    # doc/schematics/BLOCK.png from every schematic, outside CI (needs rsvg-convert)
    make model-records    # model transfer curve and ripple sweep at three corners, outside CI (needs matplotlib)

`.ci/run` installs the Python packages, checks the tools and runs `make test` from a clean build, as CI does. `make signoff` runs the core's configuration beside the channel's, each filling the cores, and prints the core's report after the channel's. Other corners of one bench run with `make sim-BENCH CORNER=ss_cold`.

Several benches of one sign-off run need the same simulation: the quiet conversions at 2 and 5 uS (the `conversion`, `ripple`, `ripple_falling`, `ripple_early`, `ripple_window_rising`, `ripple_window_falling`, `supply` and `model` benches), the window benches' edges that fall on a rising or falling clock edge (`ripple` and `ripple_falling`) and the step deck (`step` and `model`). `tools/channel_runs.py` keeps each simulation that it runs in `build/run_store`, under a hash of the deck, the contents of everything it includes (the kit's files by size and time), the logic program, and ngspice's program and start-up files, and a bench that asks for the same one waits for it and copies its log and output files, leaving a `.copied` note in its run folder that names the run it copied. The planted faults are aimed at short benches: a dosing unit at its old size at `step_high` of the drawn core, and the empty switch's p device on the share phase at the channel's codes at tt.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | schematics and symbols (symbols are written by `tools/symbol.py`) |
| `rtl/` | control logic and the `d_cosim` wrapper |
| `layout/` | Magic scripts of the core: the cell, preamplifier and latch, placed and wired by `sas_core.tcl` |
| `benches/` | ngspice decks; `channel.sp` is one whole conversion, run by `tools/channel_runs.py` |
| `model/` | error budget of the cell from the chosen sizes, the real-number model and its run harness |
| `synth/` | synthesis of the control logic for the gate-level supply bench |
| `flow/` | OpenROAD flow configuration, SDC and timing script of the control logic |
| `tools/` | step extraction, conformance fit, channel, loop and model runs, flow report reader, gate-level netlist writer, symbol writer, pictures |
| `sweeps/` | configurations of the crossing runs and the model records, outside `signoff/` so that CI leaves them out |
| `tests/` | unit tests, the logic bench, planted faults |
| `signoff/` | sign-off configurations (the channel, and the drawn core alone), the copied limits and the pending list |
| `doc/` | datasheet, model, design review findings, design failures, attempts, design benches, crossings, mismatch runs, CPU time, pictures |
