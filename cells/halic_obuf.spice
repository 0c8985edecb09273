.subckt halic_obuf vdd vss cmp tm out tout

* INPUT STAGE
* small, so cmp sees under 2 fF
xin_n cmp_b cmp vss vss sg13_lv_nmos w=0.3u l=0.13u
xin_p cmp_b cmp vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* OUTPUT DRIVER
* an sg13g2_inv_1 input plus 5 fF is about 8 fF
xout_n out cmp_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xout_p out cmp_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* TEST PIN DRIVER
xtm_n tm_b tm vss vss sg13_lv_nmos w=0.3u l=0.13u
xtm_p tm_b tm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* tout = cmp and tm, as a NOR of the inverted inputs. The PMOS stack takes 5 pF to half swing in
* about 26 ns at ss_hot, and the NMOS hold tout low while tm is low.
xtout_n1 tout cmp_b vss vss sg13_lv_nmos w=1u l=0.13u
xtout_n2 tout tm_b vss vss sg13_lv_nmos w=1u l=0.13u
xtout_p1 stack tm_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xtout_p2 tout cmp_b stack vdd sg13_lv_pmos w=2u l=0.13u

* ROUTING ESTIMATES
xwire_cmp_b cmp_b vss cparasitic c=2f
xwire_tm_b tm_b vss cparasitic c=2f
.ends
