* each stand-in inverts at half its input's swing into an RC of its own, of
* 0.2 ns and 0.6 ns, and drives Y through an ideal buffer, so that the pair
* crosses half VDDH on Y (0.2 + 0.6) ns ln 2 after A crosses half VDDL
.subckt mishift_lsup_1 A Y VDDH VDDL VSS
BC c VSS v=v(VDDH,VSS)*(v(A,VSS) < v(VDDL,VSS)/2)
RC c n 1k
CC n VSS 200f
EY Y VSS n VSS 1
.ends
.subckt mishift_isolo_1 A EN Y VDDH VDDL VSS
BC c VSS v=v(VDDH,VSS)*(v(A,VSS) < v(VDDH,VSS)/2)
RC c n 1k
CC n VSS 600f
EY Y VSS n VSS 1
RE EN VSS 1meg
.ends
