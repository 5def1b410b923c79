model fit: bias currents of the reference into the opened core
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/reference.spice
.include levels.inc
.include $ROOT/benches/model/core.inc
.include bias.inc

.control
set num_threads=1
* the default gmin can land the reference in a false state under hspice
* compatibility, so it is raised (vref moves by about 40 uV)
option noopiter
option gmin=$GMIN
op
let vref_op = v(vref)
let hold_op = v(hold)
let sink_ea = i(vsense_ea)
let sink_buf = i(vsense_buf)
echo "reference $&vref_op $&hold_op $&sink_ea $&sink_buf" > core_op.txt

* vref against the supply
set wr_vecnames
set wr_singlescale
alter vsupply ac = 1
ac dec 20 10 1e7
let rr = real(v(vref))
let ri = imag(v(vref))
wrdata vref_supply.txt rr ri
.endc
.end
