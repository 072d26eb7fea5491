transistor of a model that is not loaded
VD d 0 1
XM1 d d 0 0 nokit_nmos w=1u l=1u
.control
op
echo "id = $&i(vd)"
.endc
.end
