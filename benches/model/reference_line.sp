model fit: reference on a supply step down by 0.6 V in 1 us and back
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/reference.spice

* the ota and the follower load the two bias lines as in the regulator;
* their signal outputs end on resistors
vsupply vin 0 pwl(0 3.6 5u 3.6 6u 3.0 30u 3.0 31u 3.6)
xref vin 0 vref ibias_ea ibias_buf hold vref bias_gate bias_gate reference
xea vin 0 vref vref ea ibias_ea rc error_amp
xbuf vin 0 ea pg ibias_buf hold gate_buffer
rea ea 0 1meg
rpg pg vin 100k
cw_vref vref 0 20f
cw_hold hold 0 40f

* res_xhigh_po can give a false operating point, so the search starts from
* the working state
.nodeset v(vref)=1.22 v(hold)=0 v(xref.na)=0.7 v(xref.nb)=0.7 v(xref.xcore.e2)=0.64
+ v(xref.xstart.nkr)=1.22 v(xref.xstart.nkr2)=0.75

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option noopiter
option gmin=$GMIN
save v(vin) v(vref) v(hold)
tran 10n 55u 0 50n
wrdata reference_line.txt v(vin) v(vref) v(hold)
.endc
.end
