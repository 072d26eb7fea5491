mishift_lsup_1 waveforms at tt for the second measurement of the sizing bench

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.include CELL

VH vddh 0 3.3
VL vddl 0 1.2
VA a 0 pwl(0 0 1n 0 1.2n 1.2 23n 1.2 23.2n 0)
X1 a y vddh vddl 0 mishift_lsup_1
CL y 0 7.5f

.options method=gear reltol=1e-4 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
op
echo "op_ivddh = $&i(vh)"
tran 10p 44n 0 10p
wrdata waves.txt v(a) v(y)
.endc
.end
