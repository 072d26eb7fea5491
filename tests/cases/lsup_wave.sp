mishift_lsup_1 waveforms at tt for the second measurement of the sizing bench

.include "HEADER"
.include "CELL"

VH vddh 0 3.3
VL vddl 0 1.2
VPA pa 0 PATTERN
BA a 0 v=v(pa)*v(vddl)
X1 a y vddh vddl 0 mishift_lsup_1
CL y 0 7.5f

.options method=gear reltol=1e-4 abstol=1e-15

.control
set wr_singlescale
op
echo "op_ivddh = $&i(vh)"
tran 10p 44n 0 10p
wrdata waves.txt v(a) v(y)
.endc
.end
