HALIC trim DAC transfer: ith into the core at every code
.include $ROOT/benches/trim_code.inc

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1

* REFERENCE SINK
iref_src iref 0 2.5u
rref iref 0 50meg
cref iref 0 0.2p

* THRESHOLD MIRROR INTO THE CORE
* The blocks of halic are wired here so that a meter can stand on the threshold line.
xthr vdd 0 iref trim5 trim4 trim3 trim2 trim1 trim0 ith halic_thr
vith ith b 0
xhold vdd 0 b hold halic_hold
xcore vdd 0 a b hold cmp halic_core
rsns a 0 10meg

* Each code is one point of a DC sweep. A step of the code flips bits at once, and ngspice
* reaches most points through gmin stepping.
.control
save i(vith)
dc vtrim_code 0 63 1
write trim_dac.raw i(vith)
.endc
.end
