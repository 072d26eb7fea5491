* EN carries 6 fF, and 3 fF more through a switch while A is high
.subckt mishift_els_1 A EN Y VDDH VDDL VSS
CE EN VSS 6f
SA EN n A VSS on_high
CA n VSS 3f
RY Y VSS 1meg
.model on_high sw vt=0.6 vh=0 ron=1k roff=1e14
.ends
