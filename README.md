# Laret

Laret is a Tcl library of Magic layout primitives for the 3.3 V devices of the IHP SG13G2 process (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim). Each primitive is a parameterised Tcl procedure with its own xschem symbol and a test cell that is checked for DRC and LVS, extracted and simulated again. The library is proved by one block, the differential reference buffer of a 12-bit 60 MS/s pipelined ADC, after the paper "A reference buffer used in high-speed high-precision pipelined ADC".

The library has six primitives: `laret::guard_ring`, `laret::cascode_mirror` (with one output or several), the common-centroid differential pair `laret::diff_pair`, the resistor string `laret::rppd_string`, the common-centroid cap_cmim array `laret::cmim_array` and `laret::device_row`, a row of individually wired devices in one ring. Of the reference buffer, the two enhanced output followers (`refbuf_efn` and `refbuf_efp`) are sized on the schematic and proved alone by the follower testbench. Both layouts are drawn, pass DRC, LVS and extraction, and meet every follower row on their extracted netlists (see `doc/followers.rst`). The simple followers `refbuf_sfn` and `refbuf_sfp`, of the same current and area, are drawn too, and the compare testbench shows on the extracted netlists that the enhanced followers settle faster at every corner. The main amplifier `refbuf_ota1` and the common-mode amplifier `refbuf_ota2` are drawn and meet their own goals on the extracted netlists at every corner, and a test deck shows the sign of both loops with the followers. The bias generator `refbuf_bias` is drawn as well, and its bench shows on the extracted netlist that every output stays within 0.92 to 1.21 times its tt current and that the generator starts at every corner. The replica followers `refbuf_rfn` and `refbuf_rfp` and the top schematic `refbuf` join these cells into the whole buffer, whose layout is not drawn yet. On the schematic the settle testbench meets both binding rows at every corner (at most 197.8 uV of settling error and 2.698 mA), and the planted halved-n fault fails the settling row. The loop testbench gives at least 87.96 degrees of differential and 82.64 degrees of common-mode phase margin, and the dc testbench shows that mismatch misses the 7 mV and 10 mV accuracy stretch rows (33.57 mV and 25.93 mV at worst over 30 samples). Every row of the specification that is not met, or is met only on the schematic, stands open in `signoff/pending`. The user guides are `doc/primitives.rst`, `doc/followers.rst`, `doc/amplifiers.rst`, `doc/bias.rst` and `doc/refbuf.rst`, and the findings of the design review of the plan are in `doc/design_review.rst`.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`) | device generators, models, DRC and LVS decks |
| Magic | layout, with the kit's magicrc |
| xschem | schematics, symbols and testbenches, netlisted in batch |
| ngspice | simulation with the kit's corner libraries |
| KLayout | the kit's DRC deck, run by `signoff`, and through its Python module the EXTBlock step of the rppd cells and the guard-ring check |
| netgen | LVS, run by `signoff` |
| OpenVAF | the Verilog-A model of the buffer (not used yet) |
| `signoff` | the sign-off command of the machine |
| tclsh 8.6, GNU make | the build and the test driver |

A design is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is not a sign-off.

## Where a block goes

A new block named NAME (a cell of the buffer, say) is spread over the following places. The build finds every schematic, bench and layout script by its folder, and only the lists named in the table are kept by hand.

| Part | Place | Picked up by |
|---|---|---|
| Schematic | `xschem/refbuf/NAME.sch` (`xschem/laret/` for a primitive's test cell) | `mk/netlist.mk`, every `.sch` of both folders, netlisted to `build/netlist/NAME.spice` |
| Symbol | `xschem/refbuf/NAME.sym` beside the schematic, pins in the order of the cell's ports | xschem, through `XSCHEM_USER_LIBRARY_PATH` |
| Layout script | `layout/NAME.tcl`, drawing with `package require laret` and writing `build/gds/NAME.gds` | the Makefile, every `.tcl` of `layout/`; a script that calls `laret::rppd_string` also gets EXTBlock |
| Testbench | `benches/BENCH.sch`, ending its control script by printing "name = value" or writing wrdata tables | `mk/netlist.mk`, netlisted to `build/benches/BENCH.spice` |
| Figures script | `benches/BENCH_figures.tcl`, reading the run folder that signoff gives | the `post` key of the bench in `signoff/NAME.toml` |
| Tests | `tests/group_NAME.tcl`, with test inputs in `tests/cases/` and outside files in `tests/fixtures/` | `tests/run.tcl`, every `group_*.tcl`, or those named on its command line |
| Planted faults | `tests/faults/`, a patch whose first lines say that it is a deliberate test bug | a `[[fault]]` entry in `signoff/NAME.toml` |
| Sign-off | a `[[cell]]` entry and the cell in `[library] cells` of `signoff/refbuf.toml`, a `[[bench]]` entry for each bench and own `[[spec]]` rows or `[[goal]]`s | `signoff run` |
| Open items | a row in `signoff/pending` for each item that is not met yet | `signoff run`, and CI prints the list |

Two lists in the Makefile are kept by hand, because they record a choice or a property of a cell rather than a file: `PICTURES` (the cells drawn in `doc/images`) and `PASSIVE_CELLS` (cells with no transistor, which the guard-ring check must refuse for that reason).

## Set-up

Run both commands from the project root, with `PDK_ROOT` set and `PYTHON_EXE` naming a Python that has the `klayout` module.

```
make        # netlists every schematic and bench, builds every layout into build/
make test   # runs the tests, then signoff run on each configuration, and prints signoff/pending
```

`make check-guard-rings` runs the project's guard-ring check (`checks/guard_rings.py`, described in `doc/primitives.rst`) on every GDS under `build/gds`, and `make test` runs it before the tests. Everything built goes under `build/`, which is never committed. `make pictures` redraws the layout pictures in `doc/images` from the built GDS.

CI runs `.ci/run`, which installs the Debian packages it uses, checks for the tools above, builds everything and calls `make test`, printing the time of each step. On a clean clone with an empty HOME at commit cdcb8dc the whole run took 16 min 46 s on an 8-core machine that was also running other simulations (tests 352 s, `signoff run` 14 s for laret and 619 s for refbuf).

| Part of `signoff run signoff/refbuf.toml` | Runs | Time |
|---|---|---|
| spec: the follower testbench on both extracted enhanced followers, the compare, ota1, ota2 and bias testbenches at six corners on the extracted cells, and the settle testbench on the schematic at six corners, ten mismatch samples and two 4 pF runs | 18 settle runs among them | 486 s |
| faults: the halved-n patch against the settling row (six corners) and against settling_error_4n4 (tt) | 7 settle runs | 132 s |

One settle run in its CI form (operating point, clock at 1 us, 64 warm-up periods, 8 measured phases, 20 ps steps in the measured periods) takes about 1.3 min at tt on the schematic. The plan's form (VDD ramped in 2 us, clock at 10 us, 20 ps steps throughout) took 12.7 min, and the comparison of the two is in `doc/refbuf.rst`.
