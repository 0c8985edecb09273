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
.include trim_code.inc

xdut vdd 0 isns itest iref tm trim5 trim4 trim3 trim2 trim1 trim0 out tout halic
