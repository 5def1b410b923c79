v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=na}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=nb}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1
W=2.85
L='385*xhigh'
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p5 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 30 0 0 {name=p6 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 sig_type=std_logic lab=vss}
T {equal to R2, so I1 = I2} 30 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 0 0 0 {name=R2
W=2.85
L='385*xhigh'
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p8 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 300 30 0 0 {name=p9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 280 0 0 0 {name=p10 sig_type=std_logic lab=vss}
T {0.54 V at 2 uA; same width as R3 so the ratio holds over process} 330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 0 0 0 {name=R3A
W=2.85
L='79.4*xhigh'
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=p11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 600 30 0 0 {name=p12 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 580 0 0 0 {name=p13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 0 0 0 {name=R3B
W=2.85
L='79.4*xhigh'
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=p14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 900 30 0 0 {name=p15 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 880 0 0 0 {name=p16 sig_type=std_logic lab=vss}
T {R3 is R3A parallel R3B, 27.6 kOhm and 450 um2 for matching; L sets R2/R3 = 9.7 at the zero-TC point} 630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CF1 model=cap_mim_m3_1 W=11.3 L=11.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=p44 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1200 30 0 0 {name=p45 sig_type=std_logic lab=vref}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1400 0 0 0 {name=CF2 model=cap_mim_m3_2 W=11.3 L=11.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=p46 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1400 30 0 0 {name=p47 sig_type=std_logic lab=nb}
T {0.5 pF across R2, stacked: speeds the negative feedback path past the pnp capacitance on nb, +20 degrees of margin; bottom plates on vref} 1430 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 300 0 0 {name=Q2A
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=p17 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} -20 300 0 0 {name=p18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 330 0 0 {name=p19 sig_type=std_logic lab=vss}
T {A1} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 300 0 0 {name=Q2B
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 0 {name=p20 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 180 300 0 0 {name=p21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 330 0 0 {name=p22 sig_type=std_logic lab=vss}
T {A2} 240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 300 0 0 {name=Q2C
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 0 {name=p23 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 380 300 0 0 {name=p24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 330 0 0 {name=p25 sig_type=std_logic lab=vss}
T {A3} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 500 0 0 {name=Q2D
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 0 {name=p26 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} -20 500 0 0 {name=p27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 530 0 0 {name=p28 sig_type=std_logic lab=vss}
T {B1} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 500 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 470 0 0 {name=p29 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 180 500 0 0 {name=p30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 530 0 0 {name=p31 sig_type=std_logic lab=vss}
T {B2, centre; one unit against Q2's eight} 240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 500 0 0 {name=Q2E
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 470 0 0 {name=p32 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 380 500 0 0 {name=p33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 530 0 0 {name=p34 sig_type=std_logic lab=vss}
T {B3} 440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 700 0 0 {name=Q2F
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 0 {name=p35 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} -20 700 0 0 {name=p36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 730 0 0 {name=p37 sig_type=std_logic lab=vss}
T {C1} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 700 0 0 {name=Q2G
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 670 0 0 {name=p38 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 180 700 0 0 {name=p39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 730 0 0 {name=p40 sig_type=std_logic lab=vss}
T {C2} 240 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 700 0 0 {name=Q2H
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 670 0 0 {name=p41 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 380 700 0 0 {name=p42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 730 0 0 {name=p43 sig_type=std_logic lab=vss}
T {C3} 440 690 0 0 0.2 0.2 {}
T {each unit its own instance, so mismatch is drawn per unit} 0 780 0 0 0.2 0.2 {}
