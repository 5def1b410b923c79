reference start-up on a 10 us vin ramp
.param vdd=3.3
.include $ROOT/spice/reference.spice

* the dc value gives the operating point at the final supply, the ramp drives the transient
vsup vs 0 dc {vdd} pwl(0 0 10u {vdd})
rsrc vs vin 0.1
xref vin 0 vref iea ibuf hold vref oa oa reference

* starting guess for the final operating point, away from the false states of the poly resistors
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
set wr_vecnames
set wr_singlescale
save v(vref) v(hold) v(xref.na) v(xref.nb)
op
let vref_op = v(vref)
print vref_op
set vref_op = "$&vref_op"

tran 20n 100u
let vref_final = $vref_op*unitvec(length(time))
wrdata reference_start.txt v(vref) v(hold) vref_final v(xref.na) v(xref.nb)
.endc
.end
