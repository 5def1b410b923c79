v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=700
L=0.5
nf=70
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 0 0 1 {name=p2 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -20 0 0 0 {name=p4 sig_type=std_logic lab=pg}
C {devices/iopin.sym} -200 -100 0 0 {name=p5 lab=vin}
C {devices/iopin.sym} -200 -80 0 0 {name=p6 lab=pg}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=vout}
T {7,000 um total for 45 mA at ss_cold} 60 -40 0 0 0.2 0.2 {}
