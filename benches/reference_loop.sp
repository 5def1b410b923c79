reference op-amp loop, broken at vref by double injection
.param vdd=3.3

.include $ROOT/spice/reference.spice

* vline is 0 V for the operating point and the ac runs, and ramps vin for the line run
vsup vs 0 {vdd}
vline vl vs dc 0 pwl(0 {-vdd} 10u {3.0-vdd} 100u {3.0-vdd} 300u {3.6-vdd} 340u {3.6-vdd})
rsrc vl vin 0.1
xref vin 0 vref iea ibuf hold vamp oa oa reference
vz vref vamp dc 0 ac 1
iz 0 vref dc 0 ac 0

* starting guess for the operating point, away from the false states of the poly resistors
.nodeset v(vref)=1.22 v(xref.na)=0.7 v(xref.nb)=0.7 v(xref.xcore.e2)=0.65

* loads: soft-start RC of the error amplifier, consumers' diodes
* the soft start as drawn in power_on: R2 and the 12.6 pF stack of C3 and C4
xrss vref ss 0 sky130_fd_pr__res_high_po W=0.35 L=634 mult=1 m=1
xcss1 ss 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=5 m=5
xcss2 0 ss sky130_fd_pr__cap_mim_m3_2 W=25 L=25 MF=5 m=5
xdea iea iea vin vin sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdbuf ibuf ibuf vin vin sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

.control
set num_threads=1
save v(vref) v(vamp) i(vz)

* operating point, printed because the poly resistors can settle on a false one
op
let vref_op_v = v(vref)
print vref_op_v
set opok = 0
if vref_op_v > 1.1
  if vref_op_v < 1.35
    set opok = 1
  end
end

* voltage injection, then current injection
ac dec 20 10 1g
let tv = -v(vamp)/v(vref)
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
meas ac f180 when tph=-180 fall=1
meas ac tdb_f180 find tdb when tph=-180 fall=1
let pm_deg = 180+ph_ugf
let gm_db = -tdb_f180
let dc_gain_db = tdb[0]
if $opok = 1
  print pm_deg gm_db ugf_hz dc_gain_db
else
  echo "error: false operating point, no loop figures"
end

* line run: vin held at 3.0 V, ramped and held at 3.6 V in a transient, because a dc sweep can jump to a false state of the poly resistors
alter iz acmag=0
tran 50n 340u
let vref_v = op1.vref_op_v
meas tran vref_lo find v(vref) at=100u
meas tran vref_hi find v(vref) at=338u
let vref_line_mv_per_v = abs(vref_hi-vref_lo)/0.6*1000
print vref_v vref_line_mv_per_v
.endc
.end
