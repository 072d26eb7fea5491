* a tap with 1 Gohm from VDDH and 1.2 Gohm from VDDL to VSS
.subckt mishift_tap_1 VDDH VDDL VSS
RH VDDH VSS 1g
RL VDDL VSS 1.2g
.ends
