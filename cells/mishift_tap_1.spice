* substrate and well ties, row end
.subckt mishift_tap_1 VDDH VDDL VSS
.ends
