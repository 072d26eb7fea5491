* a cell with no devices
.subckt case_empty VDDH VDDL VSS
.ends
