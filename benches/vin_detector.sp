bitreg VIN detector thresholds, slow ramps of VIN up and down
.include $ROOT/spice/bitreg.spice
.param vref_level=1.22

* the monitor alone, with the core reported settled; vref and the bias node
* as the reference and the error amplifier's diode leave them. VIN ramps
* 3.6 V in 1 ms each way, slow against every node of the detector, so the
* crossings are its dc thresholds. A dc sweep cannot give them here: in the
* simulator's hspice mode each dc point is solved afresh and the hysteresis
* is lost.
vsupply vin 0 dc {vdd} pwl(0 0 1m 3.6 2m 0)
xmon vin 0 vref ibias 0 hold brownout
vref vrefsrc 0 dc {vref_level}
rvref vrefsrc vref 10k
xdiode ibias ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
isink ibias 0 dc 2u

* loads of hold: the three blocks it drives and its route
chold hold 0 100f

.control
set num_threads=1
save v(vin) v(xmon.low)
tran 1u 2m 0 1u
let swing = v(xmon.low) - 0.5 * v(vin)
meas tran rising_at when swing=0 fall=1 from=0.1m to=1m
meas tran falling_at when swing=0 rise=1 from=1m to=1.9m
if (rising_at > 0.1m) & (falling_at > 1m)
  let rising = 3.6 * rising_at / 1m
  let falling = 3.6 * (2m - falling_at) / 1m
  let hysteresis = rising - falling
  echo "rising_v = $&rising"
  echo "falling_v = $&falling"
  echo "hysteresis_v = $&hysteresis"
else
  echo "error: the detector did not cross in both directions"
end
.endc
.end
