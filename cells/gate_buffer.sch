v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=ea}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=pg}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=hold}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=5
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=p11 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 0 0 1 {name=p12 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 30 0 0 {name=p13 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=p14 sig_type=std_logic lab=ibias}
T {diode for the 5 uA that the reference sinks, one 5 um finger} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M2
W=55
L=2
nf=11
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=p21 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 0 0 1 {name=p22 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 30 0 0 {name=p23 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 180 0 0 0 {name=p24 sig_type=std_logic lab=ibias}
T {11 fingers of M1: 55 uA pull-up, L = 2 for output resistance} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M3
W=70
L=0.5
nf=7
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=p31 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 0 0 1 {name=p32 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 30 0 0 {name=p33 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 380 0 0 0 {name=p34 sig_type=std_logic lab=ea}
T {follower, well on its source: gm near 1 mS at 55 uA, overlap about 30 fF on ea} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M4
W=20
L=0.5
nf=2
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=p41 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 620 0 0 1 {name=p42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 30 0 0 {name=p43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=p44 sig_type=std_logic lab=run}
T {follower switch, open in hold: tens of mV at the slew current} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M5
W=20
L=0.5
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=p51 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 0 0 1 {name=p52 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 30 0 0 {name=p53 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 0 0 0 {name=p54 sig_type=std_logic lab=run}
T {hold pull-up: keeps the 9 pF gate at VIN through the supply ramp} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 1020 -30 0 0 {name=p61 sig_type=std_logic lab=runsup}
C {devices/lab_pin.sym} 1020 0 0 1 {name=p62 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1020 30 0 0 {name=p63 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 980 0 0 0 {name=p64 sig_type=std_logic lab=hold}
T {hold inverter} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M7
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p71 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p74 sig_type=std_logic lab=hold}
T {hold inverter} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=M8
W=5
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
C {devices/lab_pin.sym} 1420 -30 0 0 {name=p81 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1420 0 0 1 {name=p82 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1420 30 0 0 {name=p83 sig_type=std_logic lab=runsup}
C {devices/lab_pin.sym} 1380 0 0 0 {name=p84 sig_type=std_logic lab=ibias}
T {copy of M1 feeding the hold inverter: run rises only once the bias flows, so the follower never starts without its pull-up} 1360 50 0 0 0.2 0.2 {}
