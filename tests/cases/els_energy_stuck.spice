* Y is held low whatever A does
.subckt mishift_els_1 A EN Y VDDH VDDL VSS
RY Y VSS 1k
RE EN VSS 1meg
.ends
