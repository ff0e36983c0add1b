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
| `sas_tgate` | `xschem/sas_tgate.sch` | transmission gate with half-size dummies on their own inverters |
| `sas_cell` | `xschem/sas_cell.sch` | 50 storage units of 40 fF and one dosing unit in cap_mim_m3_1, five switches (`out` as six gates side by side) |
| `sas_preamp` | `xschem/sas_preamp.sch` | nfet_01v8_lvt preamplifier with input followers on `stor` and `vth` |
| `sas_latch` | `xschem/sas_latch.sch` | StrongARM latch and SR latch |
| `sas_core` | `xschem/sas_core.sch` | cell, preamplifier, latch, local decoupling of vcm |
| `sasskinlog` | `xschem/sasskinlog.sch` | amplifier, core and the kit's gate drivers |
| `sas_ctrl` | `rtl/sas_ctrl.sv` | Idle, Sample (10 clocks), Transfer, four-phase cycles, count, end of conversion |

## Results

Every figure below is from the schematic (xschem netlists with estimated wire loads), not from a layout, and was made by the `signoff run signoff/sasskinlog.toml` of `.ci/run` on a clean clone of commit 95346f7, whose report is `build/signoff/sasskinlog/report.json`. CPU times are in `doc/cpu.rst`. Rows not met at every corner are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| codes at 2, 5, 50 uS (`conversion`) | ideal 11, 57, 173 at tt | 10, 57, 173 | 14, 61, 180 | 5, 51, 166 |
| `codes_typical`, worst distance | 3 codes or less, tt | 1 | | |
| `code_span`, 5 uS minus 2 uS | 43 to 49 | 47 | 47 | 46 |
| `span_upper`, 50 uS minus 5 uS | 111 to 121 | 116 | 119 | 115 |
| `code_span_offset`, vth 2.7 mV high (own row) | 43 or more | 46 | 47 | 43 |
| `step` (`step` bench, three parts of the range) | 1.94 to 2.06 % | 1.965 to 2.017 | 1.946 to 1.981 | 1.985 to 2.041 |
| V* of the cell (design budget 0.2 mV) | | 0.60 mV | 0.44 mV | 1.25 mV |
| `comparator_offset`, sigma of 30 samples | 1.5 mV or less | 0.684 | | |
| `comparator_offset_3sigma`, mean and 3 sigma (own row) | within 2.5 mV | | | -1.92 to 2.29 |
| `comparator_noise` (stretch) | 150 uV or less | 141.7 | 118.7 | **165.2** |
| `ripple`, code moved | 1 or less | 1 | **2** | **2** |
| `phase_margin`, worst of 2 and 50 uS | 55 deg or more | 83.7 | 85.7 | 72.1 |
| `supply_current`, at 5 uS, sensor excluded | 130 uA or less, tt | 90.1 | | |

The supply current adds the channel's current over a conversion at 5 uS, with the logic in `d_cosim`, to the charge that the synthesised logic draws as the kit's transistor-level cells in a short run of its own (84.5 and 5.6 uA at tt, `doc/failures.rst`). Design failures and their fixes are in `doc/failures.rst`, the missed rows' attempts in `doc/attempts/`, and the review findings with their covering runs in `doc/design_review.rst`.

## Setting up and running

The project needs `xschem`, `ngspice` with XSPICE `d_cosim`, `iverilog` and `vvp`, `yosys`, Python 3 with `pytest` and `numpy`, and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of this machine, which judges every row against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

    make sim-conversion   # netlists and logic, then one conversion at 2, 5 and 50 uS at tt, printing the codes
    make test             # netlists, logic, unit tests, signoff run on every configuration, open items

`.ci/run` installs the Python packages, checks the tools and runs `make test` from a clean build, as CI does. Other corners of one bench run with `make sim-BENCH CORNER=ss_cold`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | schematics and symbols (symbols are written by `tools/symbol.py`) |
| `rtl/` | control logic and the `d_cosim` wrapper |
| `benches/` | ngspice decks; `channel.sp` is one whole conversion, run by `tools/channel_runs.py` |
| `model/error_budget.py` | error budget of the cell from the chosen sizes |
| `synth/` | synthesis of the control logic for the gate-level supply bench |
| `tools/` | step extraction, channel runs, gate-level netlist writer, symbol writer |
| `tests/` | unit tests, the logic bench, planted faults |
| `signoff/` | sign-off configuration, the copied limits and the pending list |
| `doc/` | design review findings and design failures |
