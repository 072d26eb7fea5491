resistor with one node
V1 a 0 1
R1 a
.control
op
echo "a = $&v(a)"
.endc
.end
