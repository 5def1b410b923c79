v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -280 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=ss}
C {devices/iopin.sym} -300 -220 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} -300 -200 0 0 {name=p5 lab=ea}
C {devices/iopin.sym} -300 -180 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -300 -160 0 0 {name=p7 lab=rc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p101 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 30 0 0 {name=p102 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=p103 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 0 0 1 {name=p104 sig_type=std_logic lab=vin}
T {diode for the 2 uA that the reference sinks} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M2
W=8
L=4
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=p105 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 30 0 0 {name=p106 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=p107 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 0 0 1 {name=p108 sig_type=std_logic lab=vin}
T {tail, two fingers of M1: 4 uA} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M3
W=40
L=1
nf=4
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=p109 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 30 0 0 {name=p110 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 380 0 0 0 {name=p111 sig_type=std_logic lab=ss}
C {devices/lab_pin.sym} 420 0 0 1 {name=p112 sig_type=std_logic lab=vin}
T {input on the filtered reference: weak inversion at 2 uA} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M4
W=40
L=1
nf=4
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=p113 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 30 0 0 {name=p114 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 580 0 0 0 {name=p115 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 620 0 0 1 {name=p116 sig_type=std_logic lab=vin}
T {input on fb, same as M3} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M5
W=8
L=4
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=p117 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 820 30 0 0 {name=p118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=p119 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 820 0 0 1 {name=p120 sig_type=std_logic lab=vss}
T {load diode, long for matching} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M6
W=10
L=6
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
C {devices/lab_pin.sym} 1020 -30 0 0 {name=p121 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1020 30 0 0 {name=p122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=p123 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1020 0 0 1 {name=p124 sig_type=std_logic lab=vss}
T {load diode, 5 um fingers at L = 6 like the output sink M8 that it mirrors} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M7
W=12
L=4
nf=3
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p125 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p127 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p128 sig_type=std_logic lab=vss}
T {three fingers of M5: 3 uA to the source mirror} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=M8
W=15
L=6
nf=3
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
C {devices/lab_pin.sym} 1420 -30 0 0 {name=p129 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 1420 30 0 0 {name=p130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=p131 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1420 0 0 1 {name=p132 sig_type=std_logic lab=vss}
T {output sink, 3 uA, no cascode for swing; 5 um fingers at L = 6 give the kit's highest output resistance at ss_cold} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=M9
W=16
L=2
nf=4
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
C {devices/lab_pin.sym} 1620 -30 0 0 {name=p133 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1620 30 0 0 {name=p134 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p135 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1620 0 0 1 {name=p136 sig_type=std_logic lab=vin}
T {source mirror diode, wide so two diodes fit under 3.0 V at ss_cold} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M10
W=64
L=1
nf=16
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
C {devices/lab_pin.sym} 1820 -30 0 0 {name=p137 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1820 30 0 0 {name=p138 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p139 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 1820 0 0 1 {name=p140 sig_type=std_logic lab=pa}
T {cascode diode, four times M12 so M12 keeps headroom at ff_hot, well on its source to fit at ss_cold} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M11
W=16
L=2
nf=4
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
C {devices/lab_pin.sym} 2020 -30 0 0 {name=p141 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2020 30 0 0 {name=p142 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1980 0 0 0 {name=p143 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2020 0 0 1 {name=p144 sig_type=std_logic lab=vin}
T {output source, same as M9} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=M12
W=16
L=1
nf=4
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
C {devices/lab_pin.sym} 2220 -30 0 0 {name=p145 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2220 30 0 0 {name=p146 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 2180 0 0 0 {name=p147 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 2220 0 0 1 {name=p148 sig_type=std_logic lab=pc}
T {output cascode, a quarter of M10} 2160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=p149 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 0 430 0 0 {name=p150 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} -20 400 0 0 {name=p151 sig_type=std_logic lab=vss}
T {Rz, 0.235 MOhm in res_high_po, which keeps its temperature coefficient: 0.27 MOhm left 49 degrees at 10 mA and 100 nF with the extracted ota wiring} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=69 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=p152 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 200 430 0 0 {name=p153 sig_type=std_logic lab=vin}
T {Cc, half of 250 pF to VIN: zero near 2.1 kHz; rc on metal 4, shielded by vin on metal 3 and 5} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 400 0 0 {name=C2 model=cap_mim_m3_2 W=30 L=30 MF=69 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=p154 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 400 430 0 0 {name=p155 sig_type=std_logic lab=rc}
T {Cc, stacked half, terminals reversed: metal 5 on vin, metal 4 on rc} 360 450 0 0 0.2 0.2 {}
