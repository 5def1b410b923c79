trim codes of the whole regulator
.param iload=1m
.param bit0=0 bit1=0 bit2=0 bit3=0
.include $ROOT/spice/bitreg.spice

Vin supply 0 {vdd}
Rin supply VIN 0.1
Xdut VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3 bitreg
* res_xhigh_po can give a false operating point of hundreds of volts, so
* every operating point starts from the working state
.nodeset v(xdut.vref)=1.22 v(VOUT)=1.8
Vss VSS 0 0

* load and output network
Iload VOUT 0 {iload}
Lbond VOUT pad 1n
Resr pad plate 0.1
Cout plate 0 100n

* trim pins from the core's logic
Vtrim0 drive0 0 {bit0*vcore}
Vtrim1 drive1 0 {bit1*vcore}
Vtrim2 drive2 0 {bit2*vcore}
Vtrim3 drive3 0 {bit3*vcore}
Rtrim0 drive0 TRIM0 1k
Rtrim1 drive1 TRIM1 1k
Rtrim2 drive2 TRIM2 1k
Rtrim3 drive3 TRIM3 1k

.control
set num_threads=1
save vout
echo code vout vout_settled settled_at > trim_codes.txt

* codes -8 to +7 as two's-complement words
foreach word 8 9 10 11 12 13 14 15 0 1 2 3 4 5 6 7
  let value = $word
  let b0 = value - 2*floor(value/2)
  let b1 = floor(value/2) - 2*floor(value/4)
  let b2 = floor(value/4) - 2*floor(value/8)
  let b3 = floor(value/8)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  let code = value - 16*b3
  set code = "$&code"

  * clear old plots first: a failed analysis must leave no value behind
  unset vout
  destroy all
  op
  set vout = "$&v(vout)"

  * a point that is not a true operating point drifts in this transient
  destroy all
  tran 0.5u 10u
  let last = length(time) - 1
  let settled = v(vout)[last]
  let ended = time[last]
  echo $code $vout $&settled $&ended >> trim_codes.txt
end
.endc
.end
