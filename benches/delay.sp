mishift_els_1 delay from A to Y, 50 fF, 0.2 ns input transition

* a 20% to 80% transition of 0.2 ns is a full ramp of 0.333 ns
VH vddh 0 {vdd}
VL vddl 0 {vddl}
VE en 0 0
VA a 0 pwl(0 0 1n 0 1.333n {vddl} 11n {vddl} 11.333n 0)
X1 a en y vddh vddl 0 mishift_els_1
CL y 0 50f

* gear, because trapezoidal integration leaves a spurious uA tail in the
* supply currents
.options method=gear reltol=1e-4 abstol=1e-15

.control
tran 2p 22n 0 10p
let a_half = v(vddl)[0]/2
let y_half = v(vddh)[0]/2
meas tran tpd_rise trig v(a) val=$&a_half rise=1 targ v(y) val=$&y_half rise=1
meas tran tpd_fall trig v(a) val=$&a_half fall=1 targ v(y) val=$&y_half fall=1
echo "tpd_rise = $&tpd_rise"
echo "tpd_fall = $&tpd_fall"
.endc
.end
