v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=sense}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=kick}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=hold}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=bias_kick}
C {devices/iopin.sym} -400 -180 0 0 {name=p907 lab=na}
C {devices/iopin.sym} -400 -160 0 0 {name=p908 lab=nb}
C {devices/iopin.sym} -400 -140 0 0 {name=p909 lab=g}
T {sense divider} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=RSA
W=0.35
L='50*xhigh'
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p6 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 0 30 0 0 {name=p7 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -20 0 0 0 {name=p8 sig_type=std_logic lab=vss}
T {2.2 MOhm in all at tt: sense near 2.55 V at the nominal 1.2 uA, so the copy keeps 0.58 V or more across it at every corner} 30 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 0 0 0 {name=RSB
W=0.35
L='250*xhigh'
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p9 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 300 30 0 0 {name=p10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=p11 sig_type=std_logic lab=vss}
T {tap at five sixths: the release floor sits at 36 to 62% of the nominal current over the corners, and hold returns only about 20% below it} 330 -20 0 0 0.2 0.2 {}
T {kick} 0 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 250 0 0 {name=M1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=p12 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 280 0 0 {name=p13 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} -20 250 0 0 {name=p14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=p15 sig_type=std_logic lab=vin}
T {weak pull-up, tens of nA} 50 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 250 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=p16 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 420 280 0 0 {name=p17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 250 0 0 {name=p18 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 420 250 0 1 {name=p19 sig_type=std_logic lab=vss}
T {trips near 0.8 V on sense, about 30% of the core current} 450 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 250 0 0 {name=M3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=p20 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 280 0 0 {name=p21 sig_type=std_logic lab=nkb}
C {devices/lab_pin.sym} 780 250 0 0 {name=p22 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 820 250 0 1 {name=p23 sig_type=std_logic lab=vin}
T {inverter} 850 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 250 0 0 {name=M4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=p24 sig_type=std_logic lab=nkb}
C {devices/lab_pin.sym} 1220 280 0 0 {name=p25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 250 0 0 {name=p26 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 1220 250 0 1 {name=p27 sig_type=std_logic lab=vss}
T {inverter} 1250 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 250 0 0 {name=M5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 0 {name=p28 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1620 280 0 0 {name=p29 sig_type=std_logic lab=nkr}
C {devices/lab_pin.sym} 1580 250 0 0 {name=p30 sig_type=std_logic lab=nkb}
C {devices/lab_pin.sym} 1620 250 0 1 {name=p31 sig_type=std_logic lab=vin}
T {kick switch, off with its gate at vin once released} 1650 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 250 0 0 {name=RK
W=0.35
L='200*xhigh'
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 220 0 0 {name=p32 sig_type=std_logic lab=nkr}
C {devices/lab_pin.sym} 2000 280 0 0 {name=p33 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1980 250 0 0 {name=p34 sig_type=std_logic lab=vss}
T {1.5 MOhm: about 1.5 to 1.9 uA into vref, under the core's own 4 uA, else the op-amp turns its output off and the kick never releases} 2030 230 0 0 0.2 0.2 {}
T {hold} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=M6 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=p35 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 530 0 0 {name=p36 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} -20 500 0 0 {name=p37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=p38 sig_type=std_logic lab=vin}
T {weak pull-up, sets the re-assert delay with CH} 50 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 500 0 0 {name=M7 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=p39 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 420 530 0 0 {name=p40 sig_type=std_logic lab=nbal}
C {devices/lab_pin.sym} 380 500 0 0 {name=p41 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 420 500 0 1 {name=p42 sig_type=std_logic lab=vss}
T {release floor, on the tap} 450 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=p43 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 820 530 0 0 {name=p44 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 780 500 0 0 {name=p45 sig_type=std_logic lab=nhb}
C {devices/lab_pin.sym} 820 500 0 1 {name=p46 sig_type=std_logic lab=vss}
T {hysteresis switch, on once hold is released} 850 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=M9 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=p47 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1220 530 0 0 {name=p48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 500 0 0 {name=p49 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1220 500 0 1 {name=p50 sig_type=std_logic lab=vss}
T {holds nh low down to half the release current} 1250 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=CH1 model=cap_mim_m3_1 W=35.7 L=35.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 470 0 0 {name=p51 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1600 530 0 0 {name=p52 sig_type=std_logic lab=nh}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1800 500 0 0 {name=CH2 model=cap_mim_m3_2 W=35.7 L=35.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 470 0 0 {name=p53 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 1800 530 0 0 {name=p54 sig_type=std_logic lab=vin}
T {5 pF to vin: nh follows vin up during a ramp, a falling vin step pushes it further from the threshold, and the release waits a few us for the bias outputs} 1830 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 750 0 0 {name=M10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=p55 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 780 0 0 {name=p56 sig_type=std_logic lab=nhb}
C {devices/lab_pin.sym} -20 750 0 0 {name=p57 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 20 750 0 1 {name=p58 sig_type=std_logic lab=vin}
T {inverter} 50 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 750 0 0 {name=M11 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=p59 sig_type=std_logic lab=nhb}
C {devices/lab_pin.sym} 420 780 0 0 {name=p60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 750 0 0 {name=p61 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 420 750 0 1 {name=p62 sig_type=std_logic lab=vss}
T {inverter} 450 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 750 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 0 {name=p63 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 780 0 0 {name=p64 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 780 750 0 0 {name=p65 sig_type=std_logic lab=nhb}
C {devices/lab_pin.sym} 820 750 0 1 {name=p66 sig_type=std_logic lab=vin}
T {output driver, drives the hold switches} 850 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 750 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=p67 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1220 780 0 0 {name=p68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 750 0 0 {name=p69 sig_type=std_logic lab=nhb}
C {devices/lab_pin.sym} 1220 750 0 1 {name=p70 sig_type=std_logic lab=vss}
T {output driver} 1250 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 250 0 0 {name=M5B L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 0 {name=p90 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2420 280 0 0 {name=p91 sig_type=std_logic lab=nkr2}
C {devices/lab_pin.sym} 2380 250 0 0 {name=p92 sig_type=std_logic lab=nkb}
C {devices/lab_pin.sym} 2420 250 0 1 {name=p93 sig_type=std_logic lab=vin}
T {bias kick switch, with M5} 2450 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2800 250 0 0 {name=RK2
W=0.35
L='200*xhigh'
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 220 0 0 {name=p94 sig_type=std_logic lab=nkr2}
C {devices/lab_pin.sym} 2800 280 0 0 {name=p95 sig_type=std_logic lab=bias_kick}
C {devices/lab_pin.sym} 2780 250 0 0 {name=p96 sig_type=std_logic lab=vss}
T {about 1.5 uA into the op-amp's bias diode while kicking: at -40 C the vref-derived bias has no headroom at the kick level of vref, and the op-amp sat unbiased for 17 us} 2830 230 0 0 0.2 0.2 {}
T {hold release on settling} 0 1130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1250 0 0 {name=M14 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=p700 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 1280 0 0 {name=p701 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} -20 1250 0 0 {name=p702 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 1250 0 1 {name=p703 sig_type=std_logic lab=vin}
T {balance comparator tail, a quarter of the sense copy} 50 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1250 0 0 {name=M15 L=10 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 0 {name=p704 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 420 1280 0 0 {name=p705 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 380 1250 0 0 {name=p706 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 420 1250 0 1 {name=p707 sig_type=std_logic lab=vin}
T {input on na, 14 against 12 um: balanced reads up to na - nb of about 5 mV, 10% under the nominal core current, so zero against zero needs the floor too} 450 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1250 0 0 {name=M16 L=10 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1220 0 0 {name=p708 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 820 1280 0 0 {name=p709 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 780 1250 0 0 {name=p710 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 1250 0 1 {name=p711 sig_type=std_logic lab=vin}
T {input on nb, long for a small offset against the op-amp's own} 850 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1250 0 0 {name=M17 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=p712 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=p713 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=p714 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=p715 sig_type=std_logic lab=vss}
T {load diode} 1250 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1250 0 0 {name=M18 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1220 0 0 {name=p716 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=p717 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=p718 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=p719 sig_type=std_logic lab=vss}
T {load mirror: cb falls once na is within the offset of nb} 1650 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1250 0 0 {name=M19 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1220 0 0 {name=p720 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=p721 sig_type=std_logic lab=bal}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=p722 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=p723 sig_type=std_logic lab=vin}
T {inverter} 2050 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1250 0 0 {name=M20 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1220 0 0 {name=p724 sig_type=std_logic lab=bal}
C {devices/lab_pin.sym} 2420 1280 0 0 {name=p725 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 1250 0 0 {name=p726 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2420 1250 0 1 {name=p727 sig_type=std_logic lab=vss}
T {inverter} 2450 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1250 0 0 {name=M21 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1220 0 0 {name=p728 sig_type=std_logic lab=nbal}
C {devices/lab_pin.sym} 2820 1280 0 0 {name=p729 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 1250 0 0 {name=p730 sig_type=std_logic lab=bal}
C {devices/lab_pin.sym} 2820 1250 0 1 {name=p731 sig_type=std_logic lab=vss}
T {release needs the floor and the balance together} 2850 1230 0 0 0.2 0.2 {}
