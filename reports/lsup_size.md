# mishift_lsup_1 sizing

Sizes (w total / l in um): lv inverter P 2.0/0.13 ng=2, N 1.0/0.13; hv pull-downs MN1 (gate A, drives x) 5.0/0.45 ng=2, MN2 (gate an, drives xb) 4.0/0.45 ng=2; cross-coupled P MP1 (drives x) 0.5/0.40, MP2 (drives xb) 0.3/0.40; output inverter (input x) P 1.0/0.40, N 0.8/0.45.

Made by `benches/lsup_size.sh PROCESS VDDH VDDL TEMP` (ngspice 45, 0.2 ns ramps on A, 7.5 fF on Y). Delays are from 50 % of VDDL on A to 50 % of VDDH on Y. "Works" means Y passes 90 %/10 % of VDDH and I(VDDH) is below 100 nA 20 ns after each edge. The last column is the larger of the two I(VDDH) values.

| process | VDDH | VDDL | temp | rise (ps) | fall (ps) | works | I(VDDH) |
|---|---|---|---|---|---|---|---|
| tt | 3.3 | 1.20 | 25 | 233 | 324 | yes | 1.0 pA |
| ss | 3.0 | 1.08 | 125 | 439 | 541 | yes | 75 pA |
| ff | 3.6 | 1.32 | -40 | 157 | 217 | yes | 2.3 pA |
| ss | 3.6 | 1.08 | -40 | 378 | 413 | yes | 0.01 pA |
| ss | 3.6 | 1.08 | 25 | 455 | 466 | yes | 0.2 pA |
| ss | 3.6 | 1.08 | 125 | 521 | 525 | yes | 91 pA |
| sf | 3.6 | 1.08 | -40 | 377 | 350 | yes | 0.5 pA |
| sf | 3.6 | 1.08 | 25 | 463 | 399 | yes | 2.6 pA |
| sf | 3.6 | 1.08 | 125 | 530 | 454 | yes | 372 pA |

Lowest VDDL at sf, -40 C, VDDH 3.6 V: 0.90 V still works (rise delay 12.7 ns). At 0.89 V, Y does not reach 90 % of VDDH within 20 ns. The rise delay grows steeply below about 1.0 V: 0.49 ns at 1.04 V, 0.73 ns at 1.00 V and 1.79 ns at 0.95 V.

Static I(VDDH) at tt (3.3 V, 1.2 V, 25 C): 0.74 pA with A high and 1.03 pA with A low. A DC operating point gives the same values.

The deck uses method=gear. With the default trapezoidal rule, ngspice shows a spurious I(VDDH) tail of about 1 uA that decays over tens of ns. The DC operating point and gear do not show it.
