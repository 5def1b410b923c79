v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=p4 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 0 0 1 {name=p5 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 30 0 0 {name=p6 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 180 -30 0 0 {name=p8 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 180 0 0 1 {name=p9 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 180 30 0 0 {name=p10 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 140 0 0 0 {name=p11 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 340 -30 0 0 {name=p12 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 340 0 0 1 {name=p13 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 340 30 0 0 {name=p14 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 300 0 0 0 {name=p15 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 500 -30 0 0 {name=p16 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 500 0 0 1 {name=p17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 500 30 0 0 {name=p18 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 460 0 0 0 {name=p19 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 660 -30 0 0 {name=p20 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 660 0 0 1 {name=p21 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 660 30 0 0 {name=p22 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 620 0 0 0 {name=p23 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=p24 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 0 0 1 {name=p25 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 30 0 0 {name=p26 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 780 0 0 0 {name=p27 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=M7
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
C {devices/lab_pin.sym} 980 -30 0 0 {name=p28 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 980 0 0 1 {name=p29 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 980 30 0 0 {name=p30 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 940 0 0 0 {name=p31 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 0 0 0 {name=M8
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
C {devices/lab_pin.sym} 1140 -30 0 0 {name=p32 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p33 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1140 30 0 0 {name=p34 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p35 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 0 0 0 {name=M9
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
C {devices/lab_pin.sym} 1300 -30 0 0 {name=p36 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1300 0 0 1 {name=p37 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1300 30 0 0 {name=p38 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1260 0 0 0 {name=p39 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=M10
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
C {devices/lab_pin.sym} 1460 -30 0 0 {name=p40 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1460 0 0 1 {name=p41 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1460 30 0 0 {name=p42 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1420 0 0 0 {name=p43 sig_type=std_logic lab=pg}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=pg}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=vout}
C {devices/iopin.sym} -200 -40 0 0 {name=p44 lab=vss}
T {ten fingers of 700 um, 7,000 um in all: 45 mA at ss_cold with pg at its lowest, for power-on into 1 uF at 10 mA} 0 -80 0 0 0.2 0.2 {}
