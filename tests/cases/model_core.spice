* extracted-style core for the device grouping test, drains and sources in either order
.subckt halic_core vdd vss a b hold cmp
X0 a1 a1 vss vss sg13_lv_nmos w=2.2u l=2.5u
X1 vss a1 sa vss sg13_lv_nmos w=2.2u l=2.5u
X2 sa a1 vss vss sg13_lv_nmos w=2.2u l=2.5u
X3 b b vss vss sg13_lv_nmos w=2.2u l=2.5u
X4 sb b vss vss sg13_lv_nmos w=2.2u l=2.5u
X5 vdd p sa vdd sg13_lv_pmos w=2u l=2u
X6 sb p vdd vdd sg13_lv_pmos w=2u l=2u
X7 c vcas sa vss sg13_lv_nmos w=0.5u l=0.5u
X8 sb vcas d vss sg13_lv_nmos w=0.5u l=0.5u
X9 c c tc vdd sg13_lv_pmos w=0.5u l=0.7u
X10 td d d vdd sg13_lv_pmos w=0.5u l=0.7u
X11 tc d c vdd sg13_lv_pmos w=0.52u l=0.7u
X12 c d tc vdd sg13_lv_pmos
+ w=0.52u l=0.7u
X13 d c td vdd sg13_lv_pmos w=0.52u l=0.7u
X14 tc pc vdd vdd sg13_lv_pmos w=10u l=0.5u
X15 td pc vdd vdd sg13_lv_pmos w=10u l=0.5u
X16 f c tc vdd sg13_lv_pmos w=1u l=0.7u
X17 s d td vdd sg13_lv_pmos w=1u l=0.7u
X18 vdd vdd vdd vdd sg13_lv_pmos w=2u l=2u
Cw0 c vss 2f
Cw1 c d 0.5f
Cw2 d vss 3f
.ends halic_core
