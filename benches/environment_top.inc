* Pin environment of the benches on halic_top. The deck supplies vsupply (supply), the sense
* current into isns, the tester force into itest, the reference sink from iref_sink, and
* tclk_drive, tdi_drive and rst_n_drive.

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
xtclk_buffer tclk tclk_drive vdd 0 sg13g2_buf_1
xtdi_buffer tdi tdi_drive vdd 0 sg13g2_buf_1
xrst_n_buffer rst_n rst_n_drive vdd 0 sg13g2_buf_1
xout_load out_b out vdd 0 sg13g2_inv_1
cout_wire out 0 5f
ctout_pad tout 0 5p

xdut vdd 0 isns itest iref tclk tdi rst_n out tout halic_top
