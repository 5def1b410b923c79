model fit: error amplifier and pass gate node at the operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include levels.inc
.include $ROOT/benches/model/core.inc
.include bias.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* ota current out of ea against the input difference vref - fb
dc vfb -0.3 0.3 0.005
let difference = -v(fb, vref)
let sink = -i(vea)
wrdata ea_transfer.txt difference sink

* against the output level, balanced and at both saturations
dc vea 0.05 $TOP 0.05
let sink = -i(vea)
wrdata ea_output_zero.txt sink
alter vfb dc = -0.2
dc vea 0.05 $TOP 0.05
let sink = -i(vea)
wrdata ea_output_sink.txt sink
alter vfb dc = 0.2
dc vea 0.05 $TOP 0.05
let sink = -i(vea)
wrdata ea_output_source.txt sink
alter vfb dc = 0

* admittance of ea, then transconductance, then the pass gate node
alter vea ac = 1
ac dec 20 1 1e9
let yr = real(-i(vea))
let yi = imag(-i(vea))
wrdata ea_admittance.txt yr yi
alter vea ac = 0
alter vfb ac = 1
ac dec 20 1e3 1e9
let gr = real(i(vea))
let gi = imag(i(vea))
wrdata ea_transconductance.txt gr gi
alter vfb ac = 0
alter vpg ac = 1
ac dec 20 1e4 1e8
let yr = real(-i(vpg))
let yi = imag(-i(vpg))
wrdata pg_admittance.txt yr yi
.endc
.end
