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

* ota current out of ea against the input difference vref - fb, fine near
* zero and coarse out to saturation
dc vfb -0.02 0.02 0.005
let difference = -v(fb, vref)
let sink = -i(vea)
wrdata ea_transfer_near.txt difference sink
dc vfb -0.3 0.3 0.03
let difference = -v(fb, vref)
let sink = -i(vea)
wrdata ea_transfer.txt difference sink

* against the output level, balanced and at both saturations; saturated
* points converge slowly, so those sweeps are coarser
dc vea 0.05 $TOP 0.05
let sink = -i(vea)
wrdata ea_output_zero.txt sink
alter vfb dc = -0.2
dc vea 0.05 $TOP 0.1
let sink = -i(vea)
wrdata ea_output_sink.txt sink
alter vfb dc = 0.2
dc vea 0.05 $TOP 0.1
let sink = -i(vea)
wrdata ea_output_source.txt sink
alter vfb dc = 0

* currents out of ea and pg with ea, pg and then the supply driven, so that
* the fit can let pg follow ea through the follower as built
alter vea ac = 1
ac dec 20 1 1e9
let yr = real(-i(vea))
let yi = imag(-i(vea))
let pr = real(-i(vpg))
let pq = imag(-i(vpg))
wrdata ea_admittance.txt yr yi pr pq
alter vea ac = 0
alter vpg ac = 1
ac dec 20 1 1e9
let yr = real(-i(vea))
let yi = imag(-i(vea))
let pr = real(-i(vpg))
let pq = imag(-i(vpg))
wrdata pg_admittance.txt yr yi pr pq
alter vpg ac = 0
alter vsupply ac = 1
ac dec 20 1 1e9
let yr = real(-i(vea))
let yi = imag(-i(vea))
let pr = real(-i(vpg))
let pq = imag(-i(vpg))
wrdata supply_admittance.txt yr yi pr pq
alter vsupply ac = 0

* transconductance
alter vfb ac = 1
ac dec 20 1e3 1e9
let gr = real(i(vea))
let gi = imag(i(vea))
wrdata ea_transconductance.txt gr gi
.endc
.end
