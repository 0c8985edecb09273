* Pin environment of the benches on halic_top. The deck supplies vsupply (supply), the sense
* current into isns, the tester force into itest, the reference sink from iref_sink, and
* tclk_drive, tdi_drive and rst_n_drive.

* SUPPLY FEED
* Straight from the source. Through 1 Ohm, Newton lost the step just after tclk edges (timestep
* too small at the feed node), and the charge tolerance that carried the edges tripled the run
* time of the controller. The 1 Ohm drop is under 0.1 mV at this circuit's current.
vmeter_vdd supply vdd 0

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

* FUSE ARRAY
* Each fuse bit is a static level that follows vdd. fuse_code 0 is a blank array, and a deck sets
* another code with alterparam and reset.
.param fuse_code = 0
efuse5 trim_fuse5 0 vdd 0 {floor(fuse_code/32) - 2*floor(fuse_code/64)}
efuse4 trim_fuse4 0 vdd 0 {floor(fuse_code/16) - 2*floor(fuse_code/32)}
efuse3 trim_fuse3 0 vdd 0 {floor(fuse_code/8) - 2*floor(fuse_code/16)}
efuse2 trim_fuse2 0 vdd 0 {floor(fuse_code/4) - 2*floor(fuse_code/8)}
efuse1 trim_fuse1 0 vdd 0 {floor(fuse_code/2) - 2*floor(fuse_code/4)}
efuse0 trim_fuse0 0 vdd 0 {fuse_code - 2*floor(fuse_code/2)}

* LOGIC AND LOADS
xtclk_buffer tclk tclk_drive vdd 0 sg13g2_buf_1
xtdi_buffer tdi tdi_drive vdd 0 sg13g2_buf_1
xrst_n_buffer rst_n rst_n_drive vdd 0 sg13g2_buf_1
xout_load out_b out vdd 0 sg13g2_inv_1
cout_wire out 0 5f
ctout_pad tout 0 5p

xdut vdd 0 isns itest iref tclk tdi rst_n trim_fuse5 trim_fuse4 trim_fuse3 trim_fuse2 trim_fuse1
+ trim_fuse0 out tout halic_top
