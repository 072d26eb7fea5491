* Y charges 20 fF from VDDH through a switch while A is high and z charges
* 40 fF while A is low, so each edge of Y draws C VDDH^2 of its own node
.subckt mishift_els_1 A EN Y VDDH VDDL VSS
SY VDDH Y A VSS on_high
SYD Y VSS A VSS on_low
CY Y VSS 20f
SZ VDDH z A VSS on_low
SZD z VSS A VSS on_high
CZ z VSS 40f
RE EN VSS 1meg
.model on_high sw vt=0.6 vh=0 ron=10k roff=1e14
.model on_low sw vt=0.6 vh=0 ron=1e14 roff=10k
.ends
