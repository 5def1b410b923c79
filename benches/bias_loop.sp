bias loop of the reference, vref over R4 into ibias_buf, broken at the gate of its output device
.include $ROOT/spice/reference.spice

* vline is 0 V for the operating point and the ac runs, and ramps vin from 0 V for the start-up run
vsup vs 0 {vdd}
vline vl vs dc 0 pwl(0 {-vdd} 10u 0)
rsrc vl vin 0.1
xref vin 0 vref iea ibuf hold vref oa oagate reference
vz oagate oa dc 0 ac 1
iz 0 oagate dc 0 ac 0

* starting guess for the operating point, away from the false states of the poly resistors
.nodeset v(vref)=1.22 v(xref.na)=0.7 v(xref.nb)=0.7 v(xref.xcore.e2)=0.65

* loads: soft-start RC of the error amplifier, consumers' diodes; vbuf reads the bias current
* the soft start as drawn in power_on: R2 and the 12.6 pF stack of C3 and C4
xrss vref ss 0 sky130_fd_pr__res_high_po W=0.35 L=634 mult=1 m=1
xcss1 ss 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=5 m=5
xcss2 0 ss sky130_fd_pr__cap_mim_m3_2 W=25 L=25 MF=5 m=5
xdea iea iea vin vin sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdbuf dbuf dbuf vin vin sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
vbuf dbuf ibuf 0

.control
set num_threads=1
save v(vref) v(oa) v(oagate) i(vz) i(vbuf)

* operating point, checked because the poly resistors can settle on a false one
op
let vref_op_v = v(vref)
let ibias_buf_ua = 1e6 * i(vbuf)
print vref_op_v ibias_buf_ua
set ibuf_op = "$&ibias_buf_ua"
set opok = 0
if (vref_op_v > 1.1) & (vref_op_v < 1.35) & (ibias_buf_ua > 2) & (ibias_buf_ua < 10)
  set opok = 1
end

* voltage injection, then current injection
ac dec 20 10 1g
let tv = -v(oa)/v(oagate)
alter vz acmag=0
alter iz acmag=1
ac dec 20 10 1g
let ti = i(vz)/(1-i(vz))
let tvi = ac1.tv
let t = (tvi*ti-1)/(tvi+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
let pm_deg = 180+ph_ugf
let dc_gain_db = tdb[0]
if $opok = 1
  print pm_deg ugf_hz dc_gain_db
else
  echo "error: false operating point, no loop figures"
end

* start-up of the loop with the reference on a 10 us ramp of vin
alter iz acmag=0
tran 20n 100u
let ibuf_ua = 1e6 * i(vbuf)
let band = 0.01 * abs($ibuf_op)
let off_band = abs(ibuf_ua - $ibuf_op) - band
meas tran settle_at when off_band=0 cross=last
let settle_us = 1e6 * settle_at
meas tran ibuf_end_ua avg ibuf_ua from=90u to=100u
if $opok = 1
  print settle_us ibuf_end_ua
end
.endc
.end
