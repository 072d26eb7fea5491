mishift_lsup_1 and sg13g2_LevelUp schematic waveforms at tt for the second measurement of the parasitics bench

.include "HEADER"
.include "CELL"
.include "KIT"

VH vddh 0 3.3
VL vddl 0 1.2
VPA pa 0 PATTERN
BA a 0 v=v(pa)*v(vddl)
X1 a y_lsup vddh vddl 0 mishift_lsup_1
C1 y_lsup 0 7.5f

* the kit's SPICE view orders its ports vdd iovdd vss i o
X2 vddl vddh 0 a y_levelup sg13g2_LevelUp
C2 y_levelup 0 7.5f

.options method=gear reltol=1e-4 abstol=1e-15

.control
set wr_singlescale
tran 10p 22n 0 10p
wrdata waves.txt v(a) v(y_lsup) v(y_levelup)
.endc
.end
