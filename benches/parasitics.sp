mishift_lsup_1 and sg13g2_LevelUp delays, schematic against extracted, at tt

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.param vddh=3.3 vddl=1.2
.temp 25

* copies that benches/parasitics.sh renames and writes into the run folder
.include mishift_lsup_1.schematic.spice
.include mishift_lsup_1.extracted.spice
.include sg13g2_LevelUp.schematic.spice
.include sg13g2_LevelUp.extracted.spice

* a rises at 1 ns and falls at 11 ns
VH vddh 0 {vddh}
VL vddl 0 {vddl}
VA a 0 pwl(0 0 1n 0 1.2n {vddl} 11n {vddl} 11.2n 0)

XLS a y_lsup_schematic vddh vddl 0 mishift_lsup_1_schematic
XLE a y_lsup_extracted vddh vddl 0 mishift_lsup_1_extracted
CLS y_lsup_schematic 0 7.5f
CLE y_lsup_extracted 0 7.5f

* the kit's ports are i iovdd o vdd vss, with vdd its core supply
XKS a vddh y_levelup_schematic vddl 0 sg13g2_LevelUp_schematic
XKE a vddh y_levelup_extracted vddl 0 sg13g2_LevelUp_extracted
CKS y_levelup_schematic 0 7.5f
CKE y_levelup_extracted 0 7.5f

.options method=gear reltol=1e-4 abstol=1e-15 seed=1

.control
set num_threads=1
tran 10p 22n 0 10p

let a_half = v(vddl)[0]/2
let y_half = v(vddh)[0]/2

* a delay stays -1 when its y never crosses half of VDDH
let tpd_lsup_schematic_rise = -1
let tpd_lsup_schematic_fall = -1
let tpd_lsup_extracted_rise = -1
let tpd_lsup_extracted_fall = -1
let tpd_levelup_schematic_rise = -1
let tpd_levelup_schematic_fall = -1
let tpd_levelup_extracted_rise = -1
let tpd_levelup_extracted_fall = -1

meas tran tpd_lsup_schematic_rise trig v(a) val=$&a_half rise=1 targ v(y_lsup_schematic) val=$&y_half rise=1
meas tran tpd_lsup_schematic_fall trig v(a) val=$&a_half fall=1 targ v(y_lsup_schematic) val=$&y_half fall=1
meas tran tpd_lsup_extracted_rise trig v(a) val=$&a_half rise=1 targ v(y_lsup_extracted) val=$&y_half rise=1
meas tran tpd_lsup_extracted_fall trig v(a) val=$&a_half fall=1 targ v(y_lsup_extracted) val=$&y_half fall=1
meas tran tpd_levelup_schematic_rise trig v(a) val=$&a_half rise=1 targ v(y_levelup_schematic) val=$&y_half rise=1
meas tran tpd_levelup_schematic_fall trig v(a) val=$&a_half fall=1 targ v(y_levelup_schematic) val=$&y_half fall=1
meas tran tpd_levelup_extracted_rise trig v(a) val=$&a_half rise=1 targ v(y_levelup_extracted) val=$&y_half rise=1
meas tran tpd_levelup_extracted_fall trig v(a) val=$&a_half fall=1 targ v(y_levelup_extracted) val=$&y_half fall=1

echo
echo "tpd_lsup_schematic_rise = $&tpd_lsup_schematic_rise"
echo "tpd_lsup_schematic_fall = $&tpd_lsup_schematic_fall"
echo "tpd_lsup_extracted_rise = $&tpd_lsup_extracted_rise"
echo "tpd_lsup_extracted_fall = $&tpd_lsup_extracted_fall"
echo "tpd_levelup_schematic_rise = $&tpd_levelup_schematic_rise"
echo "tpd_levelup_schematic_fall = $&tpd_levelup_schematic_fall"
echo "tpd_levelup_extracted_rise = $&tpd_levelup_extracted_rise"
echo "tpd_levelup_extracted_fall = $&tpd_levelup_extracted_fall"
.endc
.end
