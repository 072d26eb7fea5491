* the kit cell as its CDL writes it, cut down to one inverter on each supply
.SUBCKT sg13g2_LevelUp i iovdd o vdd vss
*.PININFO i:I o:O iovdd:B vdd:B vss:B
MN0 net2 i vss sub! sg13_lv_nmos m=1 w=2.75u l=130.00n ng=1
MP0 net2 i vdd vdd sg13_lv_pmos m=1 w=4.75u l=130.00n ng=1
MN3 o net2 vss sub! sg13_hv_nmos m=1 w=1.9u l=450.00n ng=1
MP3 o net2 iovdd iovdd sg13_hv_pmos m=1 w=3.9u
+ l=450.00n ng=1
XR0 vss sub! / ptap1 r=207.099 A=912.025f Perim=3.82u w=955n l=955n
.ENDS
.SUBCKT sg13g2_LevelUpInv i iovdd o
MN0 o i vss sub! sg13_lv_nmos m=1 w=2.75u l=130.00n ng=1
.ENDS
