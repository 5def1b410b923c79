v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -280 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -300 -220 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} -300 -200 0 0 {name=p5 lab=ss}
C {devices/iopin.sym} -300 -180 0 0 {name=p6 lab=rc}
C {devices/iopin.sym} -300 -160 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -300 -140 0 0 {name=p8 lab=hold}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R2
W=0.35
L=634
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=p156 sig_type=std_logic lab=ssin}
C {devices/lab_pin.sym} 600 430 0 0 {name=p157 sig_type=std_logic lab=ss}
C {devices/lab_pin.sym} 580 400 0 0 {name=p158 sig_type=std_logic lab=vss}
T {soft start, 0.63 MOhm in res_high_po with C3 and C4: 8 us, fast enough for the 1% band by 80 us at ss_cold, slow enough to keep the 1 uF overshoot at tt inside it} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=p159 sig_type=std_logic lab=ss}
C {devices/lab_pin.sym} 800 430 0 0 {name=p160 sig_type=std_logic lab=vss}
T {soft start, 6.3 pF of 12.6 pF} 760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 400 0 0 {name=C4 model=cap_mim_m3_2 W=25 L=25 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=p161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 430 0 0 {name=p162 sig_type=std_logic lab=ss}
T {soft start, stacked half, terminals reversed} 960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=M13
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 0 {name=p163 sig_type=std_logic lab=ss}
C {devices/lab_pin.sym} 1220 430 0 0 {name=p164 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1180 400 0 0 {name=p165 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1220 400 0 1 {name=p166 sig_type=std_logic lab=vss}
T {soft start preset to fb in hold, so a recovery starts from VOUT's own level; about 60 kOhm} 1160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M14
W=700
L=0.5
nf=35
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 0 {name=p167 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 830 0 0 {name=p168 sig_type=std_logic lab=rpg}
C {devices/lab_pin.sym} -20 800 0 0 {name=p169 sig_type=std_logic lab=rpg}
C {devices/lab_pin.sym} 20 800 0 1 {name=p170 sig_type=std_logic lab=vin}
T {replica: one tenth of the pass array, diode} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 800 0 0 {name=M15
W=150
L=0.5
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 0 {name=p171 sig_type=std_logic lab=rpg}
C {devices/lab_pin.sym} 220 830 0 0 {name=p172 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 180 800 0 0 {name=p173 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 220 800 0 1 {name=p174 sig_type=std_logic lab=rpg}
T {replica: follower copy, 10 um fingers at the follower current density} 160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=M16
W=24
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 0 {name=p175 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 420 830 0 0 {name=p176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=p177 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 800 0 1 {name=p178 sig_type=std_logic lab=vss}
T {replica sink, six of M22: near 120 uA at 3.3 V, one finger at 1.2 mA of the array} 360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 800 0 0 {name=M22
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 770 0 0 {name=p179 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1620 830 0 0 {name=p180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 800 0 0 {name=p181 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1620 800 0 1 {name=p182 sig_type=std_logic lab=vss}
T {replica sink bias} 1560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 800 0 0 {name=R3
W=0.35
L=123
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=p183 sig_type=std_logic lab=clamp_on}
C {devices/lab_pin.sym} 1800 830 0 0 {name=p184 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1780 800 0 0 {name=p185 sig_type=std_logic lab=vss}
T {replica bias, 20 uA at 3.3 V} 1760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=M17
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 0 0 {name=p186 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 620 830 0 0 {name=p187 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 580 800 0 0 {name=p188 sig_type=std_logic lab=clamp_on}
C {devices/lab_pin.sym} 620 800 0 1 {name=p189 sig_type=std_logic lab=vss}
T {preset switch} 560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 800 0 0 {name=M18
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 770 0 0 {name=p190 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 830 0 0 {name=p191 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 780 800 0 0 {name=p192 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 800 0 1 {name=p193 sig_type=std_logic lab=vin}
T {hold inverter} 760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=M19
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 770 0 0 {name=p194 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1020 830 0 0 {name=p195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 800 0 0 {name=p196 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1020 800 0 1 {name=p197 sig_type=std_logic lab=vss}
T {hold inverter} 960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1200 0 0 {name=M21
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1170 0 0 {name=p198 sig_type=std_logic lab=ctop}
C {devices/lab_pin.sym} 620 1230 0 0 {name=p199 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 580 1200 0 0 {name=p200 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 1200 0 1 {name=p201 sig_type=std_logic lab=vin}
T {comparator tail, half of the error amplifier's bias diode: 1 uA} 560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2000 0 0 {name=M41
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1970 0 0 {name=p202 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 2030 0 0 {name=p203 sig_type=std_logic lab=ctop}
C {devices/lab_pin.sym} 780 2000 0 0 {name=p204 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 820 2000 0 1 {name=p205 sig_type=std_logic lab=vin}
T {comparator off once released} 760 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=M23
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1170 0 0 {name=p206 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 820 1230 0 0 {name=p207 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 780 1200 0 0 {name=p208 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 820 1200 0 1 {name=p209 sig_type=std_logic lab=vin}
T {comparator input on vref, two of M24: trips about 40 mV below vref, near 97%} 760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1200 0 0 {name=M24
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=p210 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=p211 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 980 1200 0 0 {name=p212 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=p213 sig_type=std_logic lab=vin}
T {comparator input on fb} 960 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M25
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=p214 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=p215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=p216 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=p217 sig_type=std_logic lab=vss}
T {comparator load diode} 1160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1200 0 0 {name=M26
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=p218 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=p219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=p220 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=p221 sig_type=std_logic lab=vss}
T {comparator load, same as M25} 1360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1200 0 0 {name=M27
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=p222 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=p223 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=p224 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=p225 sig_type=std_logic lab=vin}
T {trip inverter} 1560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1200 0 0 {name=M28
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=p226 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=p227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=p228 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=p229 sig_type=std_logic lab=vss}
T {trip inverter, strong side low so a half-way cmp reads as not reached} 1760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=M29
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 0 {name=p230 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 1630 0 0 {name=p231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1600 0 0 {name=p232 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 1600 0 1 {name=p233 sig_type=std_logic lab=vss}
T {latch set by hold, stronger than M33} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1600 0 0 {name=M30
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1570 0 0 {name=p234 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 220 1630 0 0 {name=p235 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 180 1600 0 0 {name=p236 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 220 1600 0 1 {name=p237 sig_type=std_logic lab=vss}
T {latch reset by the comparator} 160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1600 0 0 {name=M31
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1570 0 0 {name=p238 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 420 1630 0 0 {name=p239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1600 0 0 {name=p240 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 420 1600 0 1 {name=p241 sig_type=std_logic lab=vss}
T {reset blocked while hold is asserted} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1600 0 0 {name=M32
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1570 0 0 {name=p242 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 1630 0 0 {name=p243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1600 0 0 {name=p244 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 620 1600 0 1 {name=p245 sig_type=std_logic lab=vss}
T {latch reset by the timer} 560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1600 0 0 {name=M33
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1570 0 0 {name=p246 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 1630 0 0 {name=p247 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 780 1600 0 0 {name=p248 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 1600 0 1 {name=p249 sig_type=std_logic lab=vin}
T {latch, four times M35: with hold low the latch comes up released, as the operating point needs; hold still sets it through M29} 760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1600 0 0 {name=M34
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=p250 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=p251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1600 0 0 {name=p252 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=p253 sig_type=std_logic lab=vss}
T {latch} 960 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1600 0 0 {name=M35
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=p254 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=p255 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=p256 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=p257 sig_type=std_logic lab=vin}
T {latch, weak pull-up} 1160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1600 0 0 {name=M36
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=p258 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=p259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=p260 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=p261 sig_type=std_logic lab=vss}
T {latch, four times M34, for the same reason} 1360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1600 0 0 {name=M37
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=p262 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=p263 sig_type=std_logic lab=clamp_on}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=p264 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=p265 sig_type=std_logic lab=vin}
T {clamp_on driver: feeds R3 and the switch gates} 1560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1600 0 0 {name=M38
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=p266 sig_type=std_logic lab=clamp_on}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=p267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=p268 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=p269 sig_type=std_logic lab=vss}
T {clamp_on driver} 1760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=M39
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 0 0 {name=p270 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 2030 0 0 {name=p271 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} -20 2000 0 0 {name=p272 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 2000 0 1 {name=p273 sig_type=std_logic lab=vin}
T {timer current, about 0.05 uA from the 2 uA bias} -40 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2000 0 0 {name=C5 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1970 0 0 {name=p274 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 200 2030 0 0 {name=p275 sig_type=std_logic lab=vss}
T {timer, 2.5 pF} 160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 2000 0 0 {name=C6 model=cap_mim_m3_2 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1970 0 0 {name=p276 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 2030 0 0 {name=p277 sig_type=std_logic lab=timer}
T {timer, stacked half, terminals reversed: M32 releases about 70 us after hold if fb never gets there} 360 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2000 0 0 {name=M40
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1970 0 0 {name=p278 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 620 2030 0 0 {name=p279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2000 0 0 {name=p280 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 620 2000 0 1 {name=p281 sig_type=std_logic lab=vss}
T {timer reset in hold} 560 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 2000 0 0 {name=M42
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1970 0 0 {name=p282 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=p283 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 980 2000 0 0 {name=p284 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1020 2000 0 1 {name=p285 sig_type=std_logic lab=vin}
T {hold-only driver for R6} 960 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2000 0 0 {name=M43
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=p286 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=p287 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=p288 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=p289 sig_type=std_logic lab=vss}
T {hold-only driver for R6} 1160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 2000 0 0 {name=R6
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=p290 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=p291 sig_type=std_logic lab=nboost}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=p292 sig_type=std_logic lab=vss}
T {40 kOhm: the extra sink reaches about 90 uA by VIN = 1.8 V, for Cc times the ramp rate} 1360 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2000 0 0 {name=M44
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=p293 sig_type=std_logic lab=nboost}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=p294 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=p295 sig_type=std_logic lab=nboost}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=p296 sig_type=std_logic lab=vss}
T {hold-only sink bias} 1560 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2000 0 0 {name=M45
W=24
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=p297 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=p298 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=p299 sig_type=std_logic lab=nboost}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=p300 sig_type=std_logic lab=vss}
T {hold-only sink, six of M44} 1760 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=M60
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 370 0 0 {name=p440 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1420 430 0 0 {name=p441 sig_type=std_logic lab=ssin}
C {devices/lab_pin.sym} 1380 400 0 0 {name=p442 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1420 400 0 1 {name=p443 sig_type=std_logic lab=vss}
T {soft start off vref in hold: the discharge must not load the reference while it starts} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 400 0 0 {name=M61
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 370 0 0 {name=p610 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1620 430 0 0 {name=p611 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1580 400 0 0 {name=p612 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1620 400 0 1 {name=p613 sig_type=std_logic lab=vin}
T {holds cmp at not reached through hold, so a comparator whose bias is still starting cannot release the clamp as hold falls} 1560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=M62
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 370 0 0 {name=p620 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1820 430 0 0 {name=p621 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=p622 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1820 400 0 1 {name=p623 sig_type=std_logic lab=vss}
T {pulls cmp low once the latch has released and the comparator is off, so the trip inverter draws no current} 1760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2400 0 0 {name=M63
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=p700 sig_type=std_logic lab=ss}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=p701 sig_type=std_logic lab=npre}
C {devices/lab_pin.sym} 980 2400 0 0 {name=p702 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=p703 sig_type=std_logic lab=vss}
T {preset offset switch} 960 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2400 0 0 {name=M64
W=1
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=p704 sig_type=std_logic lab=npre}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=p705 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=p706 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=p707 sig_type=std_logic lab=vss}
T {preset offset: about 0.5 uA from the replica bias while the clamp is on, so ss sits some 30 mV under fb and ea starts high at release} 1160 2450 0 0 0.2 0.2 {}
