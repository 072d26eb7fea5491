mishift_els_1 supply current in the four steady states of A and EN

* states (A, EN) of 40 ns each: (0, 0), (1, 0), (1, 1), (0, 1)
VH vddh 0 {vdd}
VL vddl 0 {vddl}
VA a 0 pwl(0 0 40n 0 40.2n {vddl} 120n {vddl} 120.2n 0)
VE en 0 pwl(0 0 80n 0 80.2n {vdd})
X1 a en y vddh vddl 0 mishift_els_1
CL y 0 7.5f

* gear, because trapezoidal integration leaves a spurious uA tail in the
* supply currents
.options method=gear reltol=1e-4 abstol=1e-15

.control
tran 10p 160n 0 50p
let total = abs(i(vh)) + abs(i(vl))
meas tran idd_a0_en0 avg total from=38n to=40n
meas tran idd_a1_en0 avg total from=78n to=80n
meas tran idd_a1_en1 avg total from=118n to=120n
meas tran idd_a0_en1 avg total from=158n to=160n
echo "idd_a0_en0 = $&idd_a0_en0"
echo "idd_a1_en0 = $&idd_a1_en0"
echo "idd_a1_en1 = $&idd_a1_en1"
echo "idd_a0_en1 = $&idd_a0_en1"

* each supply apart
let vddh_current = abs(i(vh))
let vddl_current = abs(i(vl))
meas tran iddh_a0_en0 avg vddh_current from=38n to=40n
meas tran iddh_a1_en0 avg vddh_current from=78n to=80n
meas tran iddh_a1_en1 avg vddh_current from=118n to=120n
meas tran iddh_a0_en1 avg vddh_current from=158n to=160n
meas tran iddl_a0_en0 avg vddl_current from=38n to=40n
meas tran iddl_a1_en0 avg vddl_current from=78n to=80n
meas tran iddl_a1_en1 avg vddl_current from=118n to=120n
meas tran iddl_a0_en1 avg vddl_current from=158n to=160n
.endc
.end
