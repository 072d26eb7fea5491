# Parasitics of mishift_lsup_1 and sg13g2_LevelUp

mishift_lsup_1 and the kit's level shifter sg13g2_LevelUp are each simulated twice in one ngspice deck, once from the schematic and once from the netlist that `signoff extract` writes (Magic, devices as drawn and wiring capacitance only). The schematic of mishift_lsup_1 is cells/mishift_lsup_1.spice and that of sg13g2_LevelUp is the kit's CDL of the sg13g2_io library. The kit cell's extraction is configured in signoff/kit.toml.

Both cells are run at tt (VDDH 3.3 V, VDDL 1.2 V, 25 C). A is driven from 0 to VDDL with 0.2 ns ramps, and Y is loaded with 7.5 fF. A delay is taken from 50% of VDDL on A to 50% of VDDH on Y. The kit cell is biased to match mishift_lsup_1:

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
| mishift_lsup_1 | rise | 232.6 | 258.3 | 1.110 |
| mishift_lsup_1 | fall | 323.4 | 378.7 | 1.171 |
| sg13g2_LevelUp | rise | 573.3 | 559.4 | 0.976 |
| sg13g2_LevelUp | fall | 640.2 | 624.8 | 0.976 |

The rise meets the aim of at most 15% over the schematic and the fall does not. The fall passes through the input inverter in the pocket, whose output an carries 2.6 fF of wiring to the two fingers of MN2, and then through xb and x.

The kit cell is slightly faster extracted than as a schematic. Its CDL gives no drain and source areas, so the models estimate them, and the estimate is larger than the drawn diffusion by more than the cell's wiring capacitance adds.

## Wiring capacitance of the cross-coupled pair

The sums below are over the capacitors of the extracted mishift_lsup_1.

| nets | capacitance (fF) |
|---|---|
| x to xb | 0.520 |
| x, total | 2.893 |
| xb, total | 1.542 |

## Layouts tried

Each layout was drawn by mishift from the same schematic, 11.52 um wide (87.1 um2), and measured with this bench.

| layout | rise ratio | fall ratio | x to xb (fF) |
|---|---|---|---|
| PMOS band from the first track, each net on one Metal2 row (the commit before this change) | 1.244 | 1.499 | 2.072 |
| PMOS band over the NMOS band chosen by the placement search, with a charge on every column a row covers | 1.117 | 1.187 | 0.533 |
| the same, with the charge only on columns that reach three rows or fewer | 1.111 | 1.180 | 0.521 |
| the same, with a set of two rows taken wherever it costs less than one (the layout now built) | 1.110 | 1.171 | 0.520 |

A fifth try, which took joints on free tracks before the net's own columns, routed an on one row again and gave 1.111 and 1.180.

## Run

The delay and capacitance tables are from `benches/parasitics.sh` (`make report-parasitics`), run on commit COMMIT on 2026-12-20. The rows of the layouts tried before it are from the same bench run on the working tree of this change while it was made. The bench extracts both cells again from build/gds/mishift_lsup_1.gds and the kit's GDS before it simulates, and takes about 5 s.
