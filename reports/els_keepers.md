<!-- written by benches/keepers.tcl (make report-keepers); do not edit -->

# Keepers of mishift_els_1

Both keepers, MKI on mi and MKO on mo, are 0.3 um wide and take the length in the first column. The drawn cell uses 1.9 um. Each row is a run of the schematic, with the vmin bench's search and the static bench of signoff/mishift.toml. tt is 3.3 V, 1.2 V and 25 C, ss is 3.0 V, 1.08 V and 125 C, sf is 3.6 V, 1.2 V and -40 C. The ratio is the drain current of one keeper with its gate at VSS over that of MN1 (4.0/0.45 um) with its gate at the given VDDL, both with VDDH across them, at sf and -40 C.

| keeper length (um) | lowest VDDL, tt (V) | lowest VDDL, sf -40 C (V) | static current, tt (nA) | static current, ss (nA) | keeper / MN1 at the sf lowest VDDL | keeper / MN1 at 0.95 V |
|---|---|---|---|---|---|---|
| none | fails at 1.2 V | fails at 1.2 V | 5.62e+04 | 2.81e+04 |  |  |
| 0.4 | 0.9258 | 0.9926 | 1.4 | 2.61 | 0.796 | 0.978 |
| 0.9 | 0.8168 | 0.8941 | 1.4 | 2.61 | 0.701 | 0.509 |
| 1.9 | 0.7395 | 0.8133 | 1.41 | 2.62 | 0.581 | 0.230 |
| 3.9 | 0.6867 | 0.7605 | 1.42 | 2.64 | 0.470 | 0.109 |
