* each stand-in charges its own nodes from VDDH through switches, Y while
* its A is high and z while it is low, so each edge of the pair's Y draws
* C VDDH^2 of the nodes that both cells charge on that edge
.subckt mishift_lsup_1 A Y VDDH VDDL VSS
SY VDDH Y A VSS first_high
SYD Y VSS A VSS first_low
CY Y VSS 10f
SZ VDDH z A VSS first_low
SZD z VSS A VSS first_high
CZ z VSS 30f
.model first_high sw vt=0.6 vh=0 ron=10k roff=1e14
.model first_low sw vt=0.6 vh=0 ron=1e14 roff=10k
.ends
.subckt mishift_isolo_1 A EN Y VDDH VDDL VSS
SY VDDH Y A VSS second_high
SYD Y VSS A VSS second_low
CY Y VSS 20f
SZ VDDH z A VSS second_low
SZD z VSS A VSS second_high
CZ z VSS 50f
RE EN VSS 1meg
.model second_high sw vt=1.65 vh=0 ron=10k roff=1e14
.model second_low sw vt=1.65 vh=0 ron=1e14 roff=10k
.ends
