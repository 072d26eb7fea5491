mishift_els_1 with VDDL off and EN high

* three cells, each on its own supplies
* X1: VDDL never rises
* X2 and X3: VDDL falls to 0 at 20 ns after A was left high or low
VH1 vddh1 0 pwl(0 0 5n {vdd})
VL1 vddl1 0 0
VE1 en1 0 pwl(0 0 5n {vdd})
X1 0 en1 y1 vddh1 vddl1 0 mishift_els_1
C1 y1 0 7.5f

VH2 vddh2 0 {vdd}
VL2 vddl2 0 pwl(0 {vddl} 20n {vddl} 25n 0)
VE2 en2 0 pwl(0 0 10n 0 10.2n {vdd})
BA2 a2 0 v=v(vddl2)
X2 a2 en2 y2 vddh2 vddl2 0 mishift_els_1
C2 y2 0 7.5f

VH3 vddh3 0 {vdd}
VL3 vddl3 0 pwl(0 {vddl} 20n {vddl} 25n 0)
VE3 en3 0 pwl(0 0 10n 0 10.2n {vdd})
X3 0 en3 y3 vddh3 vddl3 0 mishift_els_1
C3 y3 0 7.5f

* gear, because trapezoidal integration leaves a spurious uA tail in the
* supply currents
.options method=gear reltol=1e-4 abstol=1e-15

.control
tran 10p 80n 0 50p
let ih1 = abs(i(vh1))
let ih2 = abs(i(vh2))
let ih3 = abs(i(vh3))
let ay1 = abs(v(y1))
let ay2 = abs(v(y2))
let ay3 = abs(v(y3))
meas tran y_off_never max ay1 from=70n to=80n
meas tran y_off_after_high max ay2 from=70n to=80n
meas tran y_off_after_low max ay3 from=70n to=80n
meas tran iddh_off_never avg ih1 from=78n to=80n
meas tran iddh_off_after_high avg ih2 from=78n to=80n
meas tran iddh_off_after_low avg ih3 from=78n to=80n
echo "y_off_never = $&y_off_never"
echo "y_off_after_high = $&y_off_after_high"
echo "y_off_after_low = $&y_off_after_low"
echo "iddh_off_never = $&iddh_off_never"
echo "iddh_off_after_high = $&iddh_off_after_high"
echo "iddh_off_after_low = $&iddh_off_after_low"
.endc
.end
