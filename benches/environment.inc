* Pin environment of every HALIC bench. The deck supplies vsupply (supply), the sense current
* into isns, the tester force into itest, the reference sink from iref_sink and tm_drive. The trim
* code is trim_code (32 unless the deck alters vtrim_code).

* SUPPLY FEED
rsupply supply supply_fed 1
vmeter_vdd supply_fed vdd 0

* SENSE MIRROR OUTPUT
risns isns 0 10meg
cisns isns 0 0.2p

* TESTER PAD, ESD AND PROBE
ritest itest 0 100meg
citest itest 0 5p

* BIAS REFERENCE OUTPUT
vmeter_iref iref iref_sink 0
riref iref_sink 0 50meg
ciref iref_sink 0 0.2p

* LOGIC AND LOADS
xtm_buffer tm tm_drive vdd 0 sg13g2_buf_1
xout_load out_b out vdd 0 sg13g2_inv_1
cout_wire out 0 5f
ctout_pad tout 0 5p

* TRIM CODE
* The code is a level on vtrim_code, so a deck can alter it between analyses. The 0.01 keeps
* floor() off a bit's edge.
.param trim_code = 32
vtrim_code trim_code 0 {trim_code}
btrim5 trim5_drive 0 v = v(vdd) * (floor(v(trim_code)/32 + 0.01) - 2*floor(v(trim_code)/64 + 0.01))
btrim4 trim4_drive 0 v = v(vdd) * (floor(v(trim_code)/16 + 0.01) - 2*floor(v(trim_code)/32 + 0.01))
btrim3 trim3_drive 0 v = v(vdd) * (floor(v(trim_code)/8 + 0.01) - 2*floor(v(trim_code)/16 + 0.01))
btrim2 trim2_drive 0 v = v(vdd) * (floor(v(trim_code)/4 + 0.01) - 2*floor(v(trim_code)/8 + 0.01))
btrim1 trim1_drive 0 v = v(vdd) * (floor(v(trim_code)/2 + 0.01) - 2*floor(v(trim_code)/4 + 0.01))
btrim0 trim0_drive 0 v = v(vdd) * (floor(v(trim_code)/1 + 0.01) - 2*floor(v(trim_code)/2 + 0.01))
xtrim5_buffer trim5 trim5_drive vdd 0 sg13g2_buf_1
xtrim4_buffer trim4 trim4_drive vdd 0 sg13g2_buf_1
xtrim3_buffer trim3 trim3_drive vdd 0 sg13g2_buf_1
xtrim2_buffer trim2 trim2_drive vdd 0 sg13g2_buf_1
xtrim1_buffer trim1 trim1_drive vdd 0 sg13g2_buf_1
xtrim0_buffer trim0 trim0_drive vdd 0 sg13g2_buf_1

xdut vdd 0 isns itest iref tm trim5 trim4 trim3 trim2 trim1 trim0 out tout halic
