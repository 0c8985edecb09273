.subckt halic vdd vss isns itest iref tm trim5 trim4 trim3 trim2 trim1 trim0 out tout
xthr vdd vss iref trim5 trim4 trim3 trim2 trim1 trim0 ith halic_thr
xtsw vdd vss isns itest tm a halic_tsw
xhold vdd vss ith hold halic_hold
xcore vdd vss a ith hold cmp halic_core
xobuf vdd vss cmp tm out tout halic_obuf

* ROUTING ESTIMATES
xwire_a a vss cparasitic c=20f
xwire_ith ith vss cparasitic c=20f
xwire_cmp cmp vss cparasitic c=10f
.ends
