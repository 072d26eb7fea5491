<!-- written by benches/vmin_report.tcl (make report-vmin); do not edit -->

# Lowest working VDDL by corner

The netlists are those that signoff extract wrote for mishift_els_1 and mishift_lsup_1, and for the kit's sg13g2_LevelUp through signoff/kit.toml, with its ports i, o, iovdd, vdd and vss taken as A, Y, VDDH, VDDL and VSS. Each figure is the vmin bench's search, 8 steps between 0.3 V and the corner's VDDL, with a 0.2 ns ramp on A and 7.5 fF on Y.

| corner | process | VDDH (V) | VDDL (V) | temp (C) | mishift_els_1 (V) | mishift_lsup_1 (V) | sg13g2_LevelUp (V) |
|---|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.2 | 25 | 0.743 | 0.8379 | 0.9187 |
| ss | ss | 3.0 | 1.08 | 125 | 0.7388 | 0.8393 | 0.9185 |
| ff | ff | 3.6 | 1.32 | -40 | 0.7104 | 0.7861 | 0.8738 |
| sf | sf | 3.6 | 1.2 | -40 | 0.8133 | 0.8977 | 0.9891 |
| fs | fs | 3.6 | 1.2 | -40 | 0.7359 | 0.7992 | 0.8801 |
