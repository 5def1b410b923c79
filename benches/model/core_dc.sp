model fit: follower and pass array against the pass gate voltage
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include levels.inc
.include $ROOT/benches/model/core.inc
.include bias.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc vpg 0.5 $TOP 0.05
let pass = i(vdrain)
let follower = -i(vpg)
wrdata core_dc_near.txt pass follower
alter vdrain dc = 1.6
dc vpg 0.5 $TOP 0.05
let pass = i(vdrain)
wrdata core_dc_far.txt pass
.endc
.end
