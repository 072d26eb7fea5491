# Parasitics of mishift_lsup_1 and sg13g2_LevelUp

mishift_lsup_1 and the kit's level shifter sg13g2_LevelUp are each simulated twice in one ngspice deck, once from the schematic and once from the netlist that `signoff extract` writes (Magic, devices as drawn and wiring capacitance only). The schematic of mishift_lsup_1 is cells/mishift_lsup_1.spice and that of sg13g2_LevelUp is the kit's CDL of the sg13g2_io library. The kit cell's extraction is configured in signoff/kit.toml.

Both cells are run at tt (VDDH 3.3 V, VDDL 1.2 V, 25 C). A is driven from 0 to VDDL with the 0.2 ns input transition, measured from 20% to 80% of VDDL (a straight ramp of 0.33 ns from rail to rail), and Y is loaded with 7.5 fF. A delay is taken from 50% of VDDL on A to 50% of VDDH on Y. The kit cell is biased to match mishift_lsup_1:

| sg13g2_LevelUp port | connected to |
|---|---|
| i | A, 0 to VDDL |
| iovdd | VDDH |
| o | Y |
| vdd | VDDL |
| vss | 0 |

## Delays

| cell | edge | schematic (ps) | extracted (ps) | extracted/schematic |
|---|---|---|---|---|
| mishift_lsup_1 | rise | 281.5 | 295.0 | 1.048 |
| mishift_lsup_1 | fall | 342.9 | 390.4 | 1.139 |
| sg13g2_LevelUp | rise | 616.7 | 602.1 | 0.976 |
| sg13g2_LevelUp | fall | 653.0 | 638.6 | 0.978 |

Both edges are within 15% of the schematic. The fall is the slower to recover, because it passes through the input inverter in the pocket, whose output an carries 2.708 fF of wiring to the two fingers of MN2, and then through xb and the rise of x through MP1.

The kit cell is slightly faster extracted than as a schematic. Its CDL gives no drain and source areas, so the models estimate them, and the estimate is larger than the drawn diffusion by more than the cell's wiring capacitance adds.

## Wiring capacitance

The sums below are over the capacitors of the extracted mishift_lsup_1.

| nets | capacitance (fF) |
|---|---|
| x to xb | 0.480 |
| x, total | 2.379 |
| xb, total | 1.768 |
| an, total | 2.708 |

## Layouts tried

Each layout was drawn by mishift from the same schematic, 11.52 um wide (87.1 um2), and measured with the earlier form of this bench, whose ramp on A was 0.2 ns from rail to rail (0.12 ns from 20% to 80%). These rows were not run again with the 0.2 ns transition from 20% to 80%. With the earlier ramp the layout now built gives 1.061 and 1.140, against 1.048 and 1.139 in the table of delays above.

| layout | rise ratio | fall ratio | x to xb (fF) |
|---|---|---|---|
| PMOS band from the first track, each net on one Metal2 row (the commit before this change) | 1.244 | 1.499 | 2.072 |
| PMOS band over the NMOS band chosen by the placement search, with a charge on every column a row covers | 1.117 | 1.187 | 0.533 |
| the same, with the charge only on columns that reach three rows or fewer | 1.111 | 1.180 | 0.521 |
| the same, with a set of two rows taken wherever it costs less than one | 1.110 | 1.171 | 0.520 |
| the same, with the gates of MNO and MPO in one column routed to different rows | 1.086 | 1.152 | 0.500 |
| the same, with the device that each band's chain starts from chosen by the search and 48 placements compared (the layout now built) | 1.061 | 1.140 | 0.480 |

Three more tries were dropped: joints on free tracks taken before the net's own columns (1.111 and 1.180), a charge on every signal net's Metal2 on the next row (1.110 and 1.171), and Metal1 counted twice against Metal2 (1.086 and 1.152). The layout now built places MN2 first in the NMOS band, next to the pocket, which the earlier search did not reach.

## Run

The delay and capacitance tables are from `make report-parasitics` (`tclsh benches/parasitics.tcl`), run on commit 7cea73797cd1d3e52f917ec6f8f330b8fe6f78ab with uncommitted changes. The row of an is from the same command run on commit d21aef1276f3023affbc1ce0984a5fa3b609ac79, the first to print it, which gave the same delays and the same capacitances of x and xb. The rows of the layouts tried are from the earlier shell form of the bench, run on the working tree while the layout was changed. The bench extracts both cells again from build/gds/mishift_lsup_1.gds and the kit's GDS before it simulates, and takes about 5 s.
