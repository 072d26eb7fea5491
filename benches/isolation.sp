mishift_els_1 with VDDL off and EN high

* two cells at DC, each on its own VDDH, with VDDL and A at 0 and EN at
* VDDH, the solver started from the state that A high leaves (X2) and from
* the state that A low leaves (X3); it may end in another state, most often
* with mi and mo both at VDDH
* With VDDL off the mirror's nodes drift for milliseconds or longer, which
* no transient here can follow. A cell solved from no set state can land on
* the unstable point between the states, so none is.
VH2 vddh2 0 {vdd}
X2 0 vddh2 y2 vddh2 0 0 mishift_els_1
C2 y2 0 7.5f

VH3 vddh3 0 {vdd}
X3 0 vddh3 y3 vddh3 0 0 mishift_els_1
C3 y3 0 7.5f

.nodeset v(x2.mi)=0 v(x2.ip)={vdd} v(x2.mo)={vdd} v(x2.s)=0
.nodeset v(x3.mi)={vdd} v(x3.ip)=0 v(x3.mo)=0 v(x3.s)={vdd}

.control
op
let y_off_after_high = abs(v(y2))
let y_off_after_low = abs(v(y3))
let iddh_off_after_high = abs(i(vh2))
let iddh_off_after_low = abs(i(vh3))
echo "y_off_after_high = $&y_off_after_high"
echo "y_off_after_low = $&y_off_after_low"
echo "iddh_off_after_high = $&iddh_off_after_high"
echo "iddh_off_after_low = $&iddh_off_after_low"
echo "mi_after_high = $&v(x2.mi)"
echo "mo_after_low = $&v(x3.mo)"
.endc
.end
