bitreg VOUT against load current at the corner supply, one checked operating point a load
.include $ROOT/spice/bitreg.spice

vsupply supply 0 dc {vdd}
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg
* res_xhigh_po can give a false operating point of hundreds of volts, so
* every operating point starts from the working state
* the kick resistors end on switches that are off, so their far ends float too
.nodeset v(xdut.xcore.xmon.state)=0 v(xdut.xcore.vref)=1.22 v(vout)=1.8 v(xdut.xcore.hold)=0 v(xdut.xcore.xpon.clamp_on)=0
+ v(xdut.xcore.xref.na)=0.7 v(xdut.xcore.xref.nb)=0.7 v(xdut.xcore.xref.xcore.e2)=0.64
+ v(xdut.xcore.xref.xstart.nkr)=1.22 v(xdut.xcore.xref.xstart.nkr2)=0.75

* code 0000 from the core logic
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

lbond vout pad 1n
resr pad cap 0.1
cout cap 0 100n
* load current in amps on vset; it falls away below about 0.2 V, as the core's does
vset setting 0 dc 0.1m
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=10
option noopiter

* a dc sweep lost the working state between points, so each point gets an
* operating point of its own with the op check's retries, and the results
* are gathered in a plot of their own
setplot new
compose iload values 1e-4 2e-4 3e-4 5e-4 7e-4 1e-3 1.5e-3 2e-3 3e-3 5e-3 7e-3 1e-2
let vout_table = vector(12)
set table = $curplot
set all_ok = 1

foreach step 0 1 2 3 4 5 6 7 8 9 10 11
  let point = {$table}.iload[$step]
  set point_text = "$&point"
  alter vset dc = $&point
  option gmin=1e-12
  set op_tries = 0
  set op_ok = 0
  repeat 3
    let tries = $op_tries + 1
    set op_tries = "$&tries"
    if $op_tries = 2
      option gmin=1e-10
    end
    if $op_tries = 3
      option gmin=1e-9
    end
    op
    let vref_check = v(xdut.xcore.vref)
    let vout_check = v(vout)
    let hold_check = v(xdut.xcore.hold)
    let clamp_check = v(xdut.xcore.xpon.clamp_on)
    if (vref_check > 1.1) & (vref_check < 1.35) & (vout_check > 1.5) & (vout_check < 2.1) & (hold_check < 0.4) & (clamp_check < 0.4)
      set op_ok = 1
      break
    end
  end
  echo "iload $point_text: vout $&vout_check after $op_tries tries"
  let {$table}.vout_table[$step] = vout_check
  if $op_ok = 0
    set all_ok = 0
  end
end

setplot $table
setscale iload
if $all_ok
  wrdata load_dc.txt vout_table
else
  echo "error: a point found no working state"
end
.endc
.end
