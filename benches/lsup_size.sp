mishift_lsup_1 sizing bench: A (VDDL) to Y (VDDH), 7.5 fF load

* Corner, supplies and temperature. benches/lsup_size.sh rewrites these
* four lines in the copy it runs (defaults: tt, 3.3 V, 1.2 V, 25 C).
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.param vddh=3.3 vddl=1.2
.temp 25

.include ../cells/mishift_lsup_1.spice

* A rises at 1 ns and falls at 23 ns, 0.2 ns ramps
VH vddh 0 {vddh}
VL vddl 0 {vddl}
VA a 0 pwl(0 0 1n 0 1.2n {vddl} 23n {vddl} 23.2n 0)
X1 a y vddh vddl 0 mishift_lsup_1
CL y 0 7.5f

* gear: trapezoidal integration leaves a spurious uA tail in I(VDDH)
.options method=gear reltol=1e-4 abstol=1e-15 seed=1

.control
set num_threads=1
tran 10p 44n 0 50p

* thresholds from the supplies actually applied
let vh_v = v(vddh)[0]
let vl_v = v(vddl)[0]
let a50 = vl_v/2
let y50 = vh_v/2
let ih = abs(i(vh))

* edge instants of A (50% of VDDL), checks 20 ns later
meas tran t_arise when v(a)=$&a50 rise=1
meas tran t_afall when v(a)=$&a50 fall=1
let tc_r = t_arise + 20e-9
let tc_f = t_afall + 20e-9
let tw_r = tc_r - 1e-9
let tw_f = tc_f - 1e-9

* delays stay -1 when Y never crosses 50% of VDDH
let tpd_rise = -1
let tpd_fall = -1
meas tran tpd_rise trig v(a) val=$&a50 rise=1 targ v(y) val=$&y50 rise=1
meas tran tpd_fall trig v(a) val=$&a50 fall=1 targ v(y) val=$&y50 fall=1

* Y level and worst VDDH current in the last ns before each check
meas tran y_rise_end find v(y) at=$&tc_r
meas tran y_fall_end find v(y) at=$&tc_f
meas tran ivddh_rise max ih from=$&tw_r to=$&tc_r
meas tran ivddh_fall max ih from=$&tw_f to=$&tc_f

echo
echo "vddh = $&vh_v"
echo "tpd_rise = $&tpd_rise"
echo "tpd_fall = $&tpd_fall"
echo "y_rise_end = $&y_rise_end"
echo "y_fall_end = $&y_fall_end"
echo "ivddh_rise = $&ivddh_rise"
echo "ivddh_fall = $&ivddh_fall"
.endc
.end
