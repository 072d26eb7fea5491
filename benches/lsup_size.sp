mishift_lsup_1 sizing bench: A (VDDL) to Y (VDDH), 7.5 fF load

* benches/lsup_size.sh rewrites these four lines in the copy that it runs
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.param vddh=3.3 vddl=1.2
.temp 25

.include ../cells/mishift_lsup_1.spice

* a rises at 1 ns and falls at 23 ns
VH vddh 0 {vddh}
VL vddl 0 {vddl}
VA a 0 pwl(0 0 1n 0 1.2n {vddl} 23n {vddl} 23.2n 0)
X1 a y vddh vddl 0 mishift_lsup_1
CL y 0 7.5f

* gear, because trapezoidal integration leaves a spurious uA tail in i(vh)
.options method=gear reltol=1e-4 abstol=1e-15 seed=1

.control
set num_threads=1
tran 10p 44n 0 50p

* thresholds from the supplies applied
let vddh_level = v(vddh)[0]
let vddl_level = v(vddl)[0]
let a_half = vddl_level/2
let y_half = vddh_level/2
let vddh_current = abs(i(vh))

* edges of a, and the checks 20 ns after each
meas tran a_rise when v(a)=$&a_half rise=1
meas tran a_fall when v(a)=$&a_half fall=1
let check_rise = a_rise + 20e-9
let check_fall = a_fall + 20e-9
let window_rise = check_rise - 1e-9
let window_fall = check_fall - 1e-9

* delays stay -1 when y never crosses half of VDDH
let tpd_rise = -1
let tpd_fall = -1
meas tran tpd_rise trig v(a) val=$&a_half rise=1 targ v(y) val=$&y_half rise=1
meas tran tpd_fall trig v(a) val=$&a_half fall=1 targ v(y) val=$&y_half fall=1

* y and the worst VDDH current in the last ns before each check
meas tran y_rise_end find v(y) at=$&check_rise
meas tran y_fall_end find v(y) at=$&check_fall
meas tran ivddh_rise max vddh_current from=$&window_rise to=$&check_rise
meas tran ivddh_fall max vddh_current from=$&window_fall to=$&check_fall

echo
echo "vddh = $&vddh_level"
echo "tpd_rise = $&tpd_rise"
echo "tpd_fall = $&tpd_fall"
echo "y_rise_end = $&y_rise_end"
echo "y_fall_end = $&y_fall_end"
echo "ivddh_rise = $&ivddh_rise"
echo "ivddh_fall = $&ivddh_fall"
.endc
.end
