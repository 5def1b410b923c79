model fit: reference start-up after a 10 us supply ramp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/reference.spice

* the ota and the follower load the two bias lines as in the regulator;
* their signal outputs end on resistors
vsupply vin 0 pwl(0 0 10u {vdd})
xref vin 0 vref ibias_ea ibias_buf hold vref bias_gate bias_gate reference
xea vin 0 vref vref ea ibias_ea rc error_amp
xbuf vin 0 ea pg ibias_buf hold gate_buffer
rea ea 0 1meg
rpg pg vin 100k
cw_vref vref 0 20f
cw_hold hold 0 40f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vin) v(vref) v(hold)
tran 20n 100u 0 50n
wrdata reference_start.txt v(vin) v(vref) v(hold)
.endc
.end
