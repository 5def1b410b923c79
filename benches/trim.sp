trim codes of the whole regulator
.include $ROOT/spice/bitreg.spice
.param iload=1m

* power-on at code -8, then the codes upward, 300 us each; the operating
* point search can land res_xhigh_po and the latches in false states
Vin supply 0 pwl(0 0 10u {vdd})
Rin supply VIN 0.1
Xdut VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3 bitreg
Vss VSS 0 0

* load and output network
* load current in amps on vset; it falls away below about 0.2 V, as the core's does
vset setting 0 dc {iload}
bload VOUT 0 i = v(setting) * tanh(max(v(VOUT), 0) / 0.1)
Lbond VOUT pad 1n
Resr pad plate 0.1
Cout plate 0 100n

* trim pins from the core's logic, counting -8 to +7 in two's complement
* with the first code held 400 us for power-on
Vtrim0 drive0 0 pulse(0 {vcore} 400u 100n 100n 299.9u 600u)
Vtrim1 drive1 0 pulse(0 {vcore} 700u 100n 100n 599.9u 1200u)
Vtrim2 drive2 0 pulse(0 {vcore} 1300u 100n 100n 1199.9u 2400u)
Vtrim3 drive3 0 pwl(0 {vcore} 2500u {vcore} 2500.1u 0)
Rtrim0 drive0 TRIM0 1k
Rtrim1 drive1 TRIM1 1k
Rtrim2 drive2 TRIM2 1k
Rtrim3 drive3 TRIM3 1k

.control
set num_threads=1
save v(VOUT) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
* gear at a 1 us largest step gives the figures of 100 ns trapezoidal
* steps; trapezoidal steps of 1 us ring at light load, and 2 us let
* power-on land res_xhigh_po in a false state of several volts at ff_hot
option method=gear
tran 100n 4900u 0 1u
meas tran vref_first avg v(xdut.xcore.vref) from=350u to=400u
meas tran clamp_first avg v(xdut.xcore.xpon.clamp_on) from=350u to=400u
echo code vout vout_settled run_end > trim_codes.txt
let run_end = time[length(time) - 1]

* each plateau is read 30 to 50 us before its end, and again over its last
* 10 us to show any drift left
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $step - 8
  let plateau_end = 400e-6 + $step * 300e-6
  let mean_from = plateau_end - 50e-6
  let mean_to = plateau_end - 30e-6
  let settled_from = plateau_end - 10e-6
  meas tran vout_mean avg v(VOUT) from=$&mean_from to=$&mean_to
  meas tran vout_end avg v(VOUT) from=$&settled_from to=$&plateau_end
  set vout = "$&vout_mean"
  if (vref_first < 1.1) | (vref_first > 1.35) | (clamp_first > 0.4)
    set vout = "no_working_state"
  end
  echo $&code $vout $&vout_end $&run_end >> trim_codes.txt
end
.endc
.end
