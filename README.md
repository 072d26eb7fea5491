# mishift

mishift is a layout synthesiser for the IHP SG13G2 kit and the cell library that it draws. The
synthesiser is Tcl that runs inside Magic 8.3 in batch mode with the kit's Magic technology. It
draws each cell from its transistor netlist in `cells/`, reads every width, spacing and enclosure
from the rule values of the kit's KLayout DRC deck, and ends with a finishing step in KLayout
Python that writes ThickGateOx and the edge implants.

The library crosses between the 1.2 V supply VDDL (`sg13_lv_*` devices) and the 3.3 V supply
VDDH (`sg13_hv_*` devices) over a common VSS.

| Cell | Function | Status |
|---|---|---|
| mishift_lsup_1 | Y = A, conventional cross-coupled level shifter, A on VDDL, Y on VDDH | drawn, characterised |
| mishift_els_1 | Y = A & !EN, enable level shifter with a modified Wilson mirror, A on VDDL, EN and Y on VDDH | drawn, characterised |
| mishift_isolo_1 | Y = A & !EN, clamp-low isolation, A, EN and Y on VDDH | drawn, characterised |
| mishift_tap_1 | substrate and well ties, row end, two sites | drawn |
| mishift_fill_1, mishift_fill_2, mishift_fill_4 | fill of one, two and four sites: rails, wells and ThickGateOx, no devices | drawn |

Every gap in a row must be filled with the fill cells, and the row ends of rows that share a rail
must line up. ThickGateOx reaches 0.27 um past both side edges of every cell, so two cells two
sites apart leave 0.42 um of gap against TGO.e's 0.86 um, and a row end needs mishift_tap_1. The block `mishift_block` (`block/`, `doc/block.rst`) shows
a placed and routed row set of the library, filled and tapped.

The cells still to come are listed in `signoff/pending`.

## Use

On a fresh machine with the tools below:

    make          # draws every cell, then characterises it into build/lib and build/verilog
    make test     # draws, characterises, runs the unit tests, the stacking check, the corpus,
                  # places and routes the block, and runs signoff

`make test` runs its stages in turn and prints the time of each beside its budget on 2 cores: build
(`make all`, the layouts and LEF), characterisation (`make char`, the Liberty and Verilog models), unit-tests, stacking
(`make stacking`, the kit's DRC deck on pieces of rows that share a VSS rail, wherever a cell's
pocket and implant band comes near another cell at some site offset, for the cells that
`STACKED` names), corpus (`make corpus`, signoff's drc and lvs on the netlists of
`tests/cases/corpus`, followed by the count that passed both), place-and-route (`make block`,
OpenROAD's placement and routing of `block/mishift_block.v` from the committed LEF and Liberty,
KLayout's GDS of it and its figures in `build/block/route.txt`) and signoff, whose routed check
takes the block's database and GDS. It stops at the first stage that fails. signoff's run exits 0
on SIGNOFF OPEN as well as on SIGNOFF PASS, so the last line of its output must be read.

`make lef` copies the rebuilt LEF views into `lef/`, and `make views` copies them with the
Liberty and Verilog models into `lef/`, `lib/` and `verilog/`, where they are committed.
`make char` runs one ngspice job per core (`JOBS` sets another number). The report
targets run the benches outside signoff:

| Target | Result | Contents |
|---|---|---|
| `make report-lsup` | `reports/lsup_size.md` | sizing runs of the schematic of mishift_lsup_1 |
| `make report-parasitics` | printed, for `reports/parasitics.md` | delays of mishift_lsup_1 and the kit's sg13g2_LevelUp on their schematics and on the netlists that `signoff extract` writes (`signoff/kit.toml` names the kit cell), and the wiring capacitance of the cross-coupled pair and of an |
| `make report-keepers` | `reports/els_keepers.md` | keeper length of mishift_els_1 against its lowest working VDDL and static current |
| `make report-els-sizing` | `reports/els_sizing.md` | the candidate sizings of `benches/els_candidates.tcl` and the schematic of mishift_els_1, each drawn and extracted, through the signoff benches, the VDDH energy per edge, the EN capacitance, the critical charge of the mirror nodes and the drawn area, with the candidate that best meets the sizing targets on its extracted figures |
| `make report-els-caps` | `reports/els_caps.md` | wiring capacitance of `mi`, `mo`, `ip`, `s` and `Y` of the extracted mishift_els_1 beside that of the cell of commit 705eb5b, drawn again |
| `make report-gap-step` | `reports/els_gap_step.md` | the gap histories of the resume bench at the bench's breakpoint step and at a step ten times finer |
| `make stacking-full` | printed | the kit's DRC deck on every ordered pair of cells at every site offset, the check that the band check replaced in CI |
| `make stacking-compare` | `reports/stacking_compare.md` | the band check and the full check side by side on the library, each corpus cell with a band and the planted cases |
| `make report-char` | `reports/char_compare.md` | characterised A to Y delays, energy, pin capacitance and leakage of both extracted shifters beside the kit's sg13g2_LevelUp, run through the same characteriser at tt, ss and ff |
| `make report-draw` | `reports/draw_times.md` | the time each library and corpus cell, and the two large cases in `tests/cases`, takes to draw alone |
| `make report-vmin` | `reports/vmin_corners.md` | lowest working VDDL of both extracted shifters and the kit's sg13g2_LevelUp at the signoff corners and at sf and fs at -40 C |

The report scripts take the signoff corners from `signoff/mishift.limits.toml`, drive A with the
0.2 ns input transition (20% to 80%) and run every ngspice process with one thread in a run
folder of its own under `build/`. Outside signoff they write their own ngspice start-up file,
which loads the kit's compiled models, so they need `PDK_ROOT` and nothing in the home folder.
Every report names the commit it was made on.

## Tools

| Tool | Used for |
|---|---|
| the IHP SG13G2 kit under `$PDK_ROOT` | Magic technology, DRC rule values, device models |
| Magic 8.3 | drawing and the LEF and GDS writers |
| KLayout with its Python module (`$PYTHON_EXE`) | the finishing step, the block's GDS and the stacking checks |
| OpenROAD | placement and routing of the block |
| Tcl 8.6 with tcllib | the synthesiser's rule reader and the unit tests |
| ngspice | the characteriser, the benches of the specification and the sizing runs |
| GNU make, timeout (coreutils) and patch | the build, the time-out on Magic, signoff's planted faults |
| signoff | the project's sign-off |

`signoff run signoff/mishift.toml` is the sign-off of the library: DRC, LVS, extraction, LEF,
abutment and originality of every cell, DRC and LVS of the routed block, the Liberty and Verilog
models against fresh ngspice runs, and the specification's rows. Only a run whose last line
reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in
`signoff/pending`, which also lists every part of the plan that is not built yet.

## Layout

| Path | Holds |
|---|---|
| mishift/ | the synthesiser, its driver `mishift/draw` and the finishing step |
| cells/ | schematics, which are both the synthesiser's input and the LVS reference, order files and the frames of cells without devices |
| block/ | the block's Verilog, its OpenROAD script, its GDS writer and its figures |
| benches/ | the shared bench library `bench.tcl` (corners, models, the ngspice runner, numbers, subcircuits, ports and the input edge), the Tcl commands of signoff's benches (vmin, delay, static, isolation, resume, soa, tap, tables), the energy and EN capacitance benches, and the sizing and report scripts |
| study/ | the critical charge of chosen nodes, `charge.tcl`, the first part of the upset study |
| reports/ | short reports of bench runs |
| scripts/ | the stage timer, the corpus count and the draw-time report |
| char/ | the characteriser, and the Liberty and Verilog writers |
| lef/, lib/, verilog/ | the committed LEF, Liberty and Verilog views, each written by its generator |
| signoff/ | the signoff configurations of the library, the corpus and the kit cell, the locked limits and the pending list |
| doc/ | the reference manual, the block and the design review |
| tests/ | unit tests, their cases and fixtures |
