.param vdd=3.3
.param vddl=1.2
