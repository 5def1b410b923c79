v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=ibias_ea}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=ibias_buf}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=sense}
C {devices/iopin.sym} -400 -140 0 0 {name=p900 lab=nb1}
C {devices/iopin.sym} -400 -120 0 0 {name=p901 lab=oa}
C {devices/iopin.sym} -400 -100 0 0 {name=p902 lab=oagate}
C {devices/iopin.sym} -400 -80 0 0 {name=p903 lab=g}
T {first stage} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=20 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 30 0 0 {name=p10 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=p11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 0 0 1 {name=p12 sig_type=std_logic lab=vin}
T {1,200 um2, its offset reaches vref times 11; n-well on vin keeps the tail node light at start-up} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 L=20 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=p13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 30 0 0 {name=p14 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 380 0 0 0 {name=p15 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 0 0 1 {name=p16 sig_type=std_logic lab=vin}
T {matched to M1} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=M0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=p17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 -220 0 0 {name=p18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -250 0 0 {name=p19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -250 0 1 {name=p20 sig_type=std_logic lab=vin}
T {tail half from the vref bias, alive while the start-up drives vref} 50 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -250 0 0 {name=M8 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 0 {name=p21 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 -220 0 0 {name=p22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -250 0 0 {name=p23 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 420 -250 0 1 {name=p24 sig_type=std_logic lab=vin}
T {tail half copied from the core current, 1 uA} 450 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=M3 L=20 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=p25 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 280 0 0 {name=p26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=p27 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 250 0 1 {name=p28 sig_type=std_logic lab=vss}
T {long load, low gm against the pair} 50 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 250 0 0 {name=M4 L=20 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=p29 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 420 280 0 0 {name=p30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 250 0 0 {name=p31 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 250 0 1 {name=p32 sig_type=std_logic lab=vss}
T {matched to M3} 450 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 250 0 0 {name=CC1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 220 0 0 {name=p36 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 900 280 0 0 {name=p37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1100 250 0 0 {name=CC2 model=cap_mim_m3_2 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 220 0 0 {name=p38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 280 0 0 {name=p39 sig_type=std_logic lab=o1}
T {1 pF in all, stacked; dominant pole, about 0.5 MHz crossover} 930 230 0 0 0.2 0.2 {}
T {second stage and output} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=M5 L=20 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=p40 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 530 0 0 {name=p41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=p42 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 20 500 0 1 {name=p43 sig_type=std_logic lab=vss}
T {current density of M4, so o1 sits at d1 and the systematic offset is near zero} 50 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 500 0 0 {name=M6 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=p44 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 530 0 0 {name=p45 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 380 500 0 0 {name=p46 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 420 500 0 1 {name=p47 sig_type=std_logic lab=vin}
T {mirror input on vin, 1 uA} 450 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 500 0 0 {name=M7 L=4 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=p48 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 530 0 0 {name=p49 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 780 500 0 0 {name=p50 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 820 500 0 1 {name=p51 sig_type=std_logic lab=vin}
T {output stage, four units for the 4 uA core and the vref bias; L = 4 with M6 keeps the mirror ratio flat against vin (0.95 mV/V at ff_hot with L = 2)} 850 480 0 0 0.2 0.2 {}
T {bias from vref} 0 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 750 0 0 {name=RB
W=0.35
L='70*xhigh'
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 720 0 0 {name=p52 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 780 0 0 {name=p53 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} -20 750 0 0 {name=p54 sig_type=std_logic lab=vss}
T {0.5 MOhm, about 1 uA once vref is up} 30 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 750 0 0 {name=M9 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=p55 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 420 780 0 0 {name=p56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 750 0 0 {name=p57 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 420 750 0 1 {name=p58 sig_type=std_logic lab=vss}
T {W/L = 16 in weak inversion, so the tail gets bias already at the kick level of vref (0.92 V at ss_cold); W = 8 gave 37 us start-up at ss_cold} 450 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 750 0 0 {name=M10 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 0 {name=p59 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 780 0 0 {name=p60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 750 0 0 {name=p61 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 820 750 0 1 {name=p62 sig_type=std_logic lab=vss}
T {copy of M9} 850 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 750 0 0 {name=M11 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=p63 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 780 0 0 {name=p64 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1180 750 0 0 {name=p65 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 750 0 1 {name=p66 sig_type=std_logic lab=vin}
T {same size as M0} 1250 730 0 0 0.2 0.2 {}
T {core current copies} 0 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=M12 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=p67 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 1030 0 0 {name=p68 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p69 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 1000 0 1 {name=p70 sig_type=std_logic lab=vin}
T {a quarter of the output stage, 1 uA to the start-up} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=M13 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=p71 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 1030 0 0 {name=p72 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 380 1000 0 0 {name=p73 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 420 1000 0 1 {name=p74 sig_type=std_logic lab=vin}
T {1 uA into the NMOS mirror} 450 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1000 0 0 {name=M14 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=p75 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 820 1030 0 0 {name=p76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1000 0 0 {name=p77 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 820 1000 0 1 {name=p78 sig_type=std_logic lab=vss}
T {mirror input} 850 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=M15 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=p79 sig_type=std_logic lab=ibias_ea}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=p80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=p81 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=p82 sig_type=std_logic lab=vss}
T {two units, sinks 2 uA from the error amplifier} 1250 980 0 0 0.2 0.2 {}
T {flat current vref/R4 for the gate buffer} 0 1130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1250 0 0 {name=M16 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=p83 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 20 1280 0 0 {name=p84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1250 0 0 {name=p85 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 20 1250 0 1 {name=p86 sig_type=std_logic lab=vss}
T {tail, half of M9} 50 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1250 0 0 {name=M17 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 0 {name=p87 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 420 1280 0 0 {name=p88 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 380 1250 0 0 {name=p89 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 1250 0 1 {name=p90 sig_type=std_logic lab=vss}
T {NMOS pair, 1.2 V inputs} 450 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1250 0 0 {name=M18 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1220 0 0 {name=p91 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 820 1280 0 0 {name=p92 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 780 1250 0 0 {name=p93 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 820 1250 0 1 {name=p94 sig_type=std_logic lab=vss}
T {matched to M17} 850 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1250 0 0 {name=M19 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=p95 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=p96 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=p97 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=p98 sig_type=std_logic lab=vin}
T {load on vin, so oa can rise to 2 V} 1250 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1250 0 0 {name=M20 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1220 0 0 {name=p99 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=p100 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=p101 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=p102 sig_type=std_logic lab=vin}
T {matched to M19} 1650 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CA1 model=cap_mim_m3_1 W=11.3 L=11.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=p103 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 0 1530 0 0 {name=p104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 1500 0 0 {name=CA2 model=cap_mim_m3_2 W=11.3 L=11.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1470 0 0 {name=p105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 1530 0 0 {name=p106 sig_type=std_logic lab=oa}
T {0.5 pF stacked, dominant pole of the local loop} 230 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1500 0 0 {name=M21 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=p107 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 420 1530 0 0 {name=p108 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 380 1500 0 0 {name=p109 sig_type=std_logic lab=oagate}
C {devices/lab_pin.sym} 420 1500 0 1 {name=p110 sig_type=std_logic lab=vss}
T {sinks 5 uA from the buffer's diode} 450 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 1500 0 0 {name=R4
W=2.85
L='340*xhigh'
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=p111 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 800 1530 0 0 {name=p112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1500 0 0 {name=p113 sig_type=std_logic lab=vss}
T {245 kOhm, vref/R4 = 5 uA} 830 1480 0 0 0.2 0.2 {}
