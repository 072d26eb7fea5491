.subckt case_short A Y VDDH VDDL VSS
XMN Y A VSS
.ends
