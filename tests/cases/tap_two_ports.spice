* a tap that lost its VDDL port
.subckt mishift_tap_1 VDDH VSS
.ends
