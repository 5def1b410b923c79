v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=hold_core}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=hold}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RT
W=0.35
L=779
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p11 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 0 30 0 0 {name=p12 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} -20 0 0 0 {name=p13 sig_type=std_logic lab=vss}
T {divider top: 0.78 MOhm in res_high_po, 2 uA through the divider at 3.3 V} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RB
W=0.35
L=674
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p14 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 200 30 0 0 {name=p15 sig_type=std_logic lab=hys}
C {devices/lab_pin.sym} 180 0 0 0 {name=p16 sig_type=std_logic lab=vss}
T {divider bottom: div is 0.53 of VIN while VIN is good} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RH
W=0.35
L=193
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=p17 sig_type=std_logic lab=hys}
C {devices/lab_pin.sym} 400 30 0 0 {name=p18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=p19 sig_type=std_logic lab=vss}
T {hysteresis leg, shorted while VIN is low: div falls to 0.46 of VIN, about 15% up} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=p20 sig_type=std_logic lab=hys}
C {devices/lab_pin.sym} 620 0 0 1 {name=p21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 30 0 0 {name=p22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=p23 sig_type=std_logic lab=low}
T {hysteresis switch} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RL
W=0.35
L=1100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=p24 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 800 30 0 0 {name=p25 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 780 0 0 0 {name=p26 sig_type=std_logic lab=vss}
T {load of M2: about 1 uA at the trip point} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 1020 -30 0 0 {name=p27 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1020 0 0 1 {name=p28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 30 0 0 {name=p29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=p30 sig_type=std_logic lab=div}
T {threshold device: near its zero-tc bias at 1 uA, so the trip moves only a few % over corners} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p31 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p32 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p33 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p34 sig_type=std_logic lab=det}
T {detector buffer} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 1420 -30 0 0 {name=p35 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 1420 0 0 1 {name=p36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 30 0 0 {name=p37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=p38 sig_type=std_logic lab=det}
T {detector buffer} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M5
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
C {devices/lab_pin.sym} 20 370 0 0 {name=p39 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 400 0 1 {name=p40 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 430 0 0 {name=p41 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} -20 400 0 0 {name=p42 sig_type=std_logic lab=detb}
T {low: VIN below the threshold} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=M6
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
C {devices/lab_pin.sym} 220 370 0 0 {name=p43 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 220 400 0 1 {name=p44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 430 0 0 {name=p45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=p46 sig_type=std_logic lab=detb}
T {low: VIN below the threshold} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=M7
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
C {devices/lab_pin.sym} 420 370 0 0 {name=p47 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 400 0 1 {name=p48 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 430 0 0 {name=p49 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 380 400 0 0 {name=p50 sig_type=std_logic lab=stateb}
T {latch, weak so that set and clear win} 360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=M8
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
C {devices/lab_pin.sym} 620 370 0 0 {name=p51 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 620 400 0 1 {name=p52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 430 0 0 {name=p53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=p54 sig_type=std_logic lab=stateb}
T {latch, weak} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=M9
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
C {devices/lab_pin.sym} 820 370 0 0 {name=p55 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 400 0 1 {name=p56 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 430 0 0 {name=p57 sig_type=std_logic lab=stateb}
C {devices/lab_pin.sym} 780 400 0 0 {name=p58 sig_type=std_logic lab=state}
T {latch, weak} 760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=M10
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
C {devices/lab_pin.sym} 1020 370 0 0 {name=p59 sig_type=std_logic lab=stateb}
C {devices/lab_pin.sym} 1020 400 0 1 {name=p60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 430 0 0 {name=p61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 400 0 0 {name=p62 sig_type=std_logic lab=state}
T {latch, weak} 960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=p63 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1200 430 0 0 {name=p64 sig_type=std_logic lab=state}
T {state follows a fast VIN edge, so the latch stays set while VIN comes back from a dip} 1160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C4 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 0 {name=p65 sig_type=std_logic lab=stateb}
C {devices/lab_pin.sym} 1400 430 0 0 {name=p66 sig_type=std_logic lab=vss}
T {stateb stays low on that edge} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M11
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
C {devices/lab_pin.sym} 20 770 0 0 {name=p67 sig_type=std_logic lab=stateb}
C {devices/lab_pin.sym} 20 800 0 1 {name=p68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 830 0 0 {name=p69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=p70 sig_type=std_logic lab=low}
T {set: only a low VIN sets the latch} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=M12
W=8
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
C {devices/lab_pin.sym} 220 770 0 0 {name=p71 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 220 800 0 1 {name=p72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 830 0 0 {name=p73 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 180 800 0 0 {name=p74 sig_type=std_logic lab=release}
T {clear once the delay has run} 160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=M30
W=8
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
C {devices/lab_pin.sym} 420 770 0 0 {name=p75 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 420 800 0 1 {name=p76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 830 0 0 {name=p77 sig_type=std_logic lab=clear2}
C {devices/lab_pin.sym} 380 800 0 0 {name=p78 sig_type=std_logic lab=core_ok}
T {and the core current has settled} 360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=M31
W=8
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
C {devices/lab_pin.sym} 620 770 0 0 {name=p79 sig_type=std_logic lab=clear2}
C {devices/lab_pin.sym} 620 800 0 1 {name=p80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 830 0 0 {name=p81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 800 0 0 {name=p82 sig_type=std_logic lab=room_ok}
T {and the error amplifier has headroom} 560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 800 0 0 {name=M32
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
C {devices/lab_pin.sym} 820 770 0 0 {name=p83 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 800 0 1 {name=p84 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 830 0 0 {name=p85 sig_type=std_logic lab=core_ok}
C {devices/lab_pin.sym} 780 800 0 0 {name=p86 sig_type=std_logic lab=hold_core}
T {core settled} 760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=M33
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
C {devices/lab_pin.sym} 1020 770 0 0 {name=p87 sig_type=std_logic lab=core_ok}
C {devices/lab_pin.sym} 1020 800 0 1 {name=p88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 830 0 0 {name=p89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 800 0 0 {name=p90 sig_type=std_logic lab=hold_core}
T {core settled} 960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 800 0 0 {name=M34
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
C {devices/lab_pin.sym} 1220 770 0 0 {name=p91 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 800 0 1 {name=p92 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 830 0 0 {name=p93 sig_type=std_logic lab=room_ok}
C {devices/lab_pin.sym} 1180 800 0 0 {name=p94 sig_type=std_logic lab=short}
T {headroom} 1160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 800 0 0 {name=M35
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
C {devices/lab_pin.sym} 1420 770 0 0 {name=p95 sig_type=std_logic lab=room_ok}
C {devices/lab_pin.sym} 1420 800 0 1 {name=p96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 830 0 0 {name=p97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 800 0 0 {name=p98 sig_type=std_logic lab=short}
T {headroom} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=M13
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
C {devices/lab_pin.sym} 20 1170 0 0 {name=p99 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 1200 0 1 {name=p100 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 1230 0 0 {name=p101 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p102 sig_type=std_logic lab=state}
T {hold driver} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1200 0 0 {name=M14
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
C {devices/lab_pin.sym} 220 1170 0 0 {name=p103 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 220 1200 0 1 {name=p104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1230 0 0 {name=p105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1200 0 0 {name=p106 sig_type=std_logic lab=state}
T {hold driver} 160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1200 0 0 {name=M15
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
C {devices/lab_pin.sym} 420 1170 0 0 {name=p107 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 1200 0 1 {name=p108 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 1230 0 0 {name=p109 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 380 1200 0 0 {name=p110 sig_type=std_logic lab=holdb}
T {hold asserts within a few ns} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=M16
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
C {devices/lab_pin.sym} 620 1170 0 0 {name=p111 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 620 1200 0 1 {name=p112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1230 0 0 {name=p113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1200 0 0 {name=p114 sig_type=std_logic lab=holdb}
T {hold driver, strong both ways: a weak pull-down left hold open to VIN ripple} 560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=M17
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
C {devices/lab_pin.sym} 820 1170 0 0 {name=p115 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 1200 0 1 {name=p116 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 1230 0 0 {name=p117 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 1200 0 0 {name=p118 sig_type=std_logic lab=ibias}
T {headroom replica: the error amplifier's tail at 1 uA} 760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1200 0 0 {name=M18
W=10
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
C {devices/lab_pin.sym} 1020 1170 0 0 {name=p119 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=p120 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=p121 sig_type=std_logic lab=hd}
C {devices/lab_pin.sym} 980 1200 0 0 {name=p122 sig_type=std_logic lab=vref}
T {headroom replica: an input device on vref, well on VIN} 960 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M19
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=p123 sig_type=std_logic lab=hd}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=p124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=p125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=p126 sig_type=std_logic lab=hd}
T {replica current diode} 1160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1200 0 0 {name=M20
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=p127 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=p128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=p129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=p130 sig_type=std_logic lab=hd}
T {replica current copy} 1360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=M21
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 0 {name=p131 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 1600 0 1 {name=p132 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 1630 0 0 {name=p133 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} -20 1600 0 0 {name=p134 sig_type=std_logic lab=ibias}
T {half the tail: short is high once the tail drops to half its current} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1600 0 0 {name=M22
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1570 0 0 {name=p135 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 1600 0 1 {name=p136 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 1630 0 0 {name=p137 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 180 1600 0 0 {name=p138 sig_type=std_logic lab=ibias}
T {delay current, a quarter of the 2 uA bias; a weaker source left the delay node at 1.2 V in the operating point} 160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1600 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1570 0 0 {name=p139 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 400 1630 0 0 {name=p140 sig_type=std_logic lab=vss}
T {delay, 1.6 pF} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 1600 0 0 {name=C2 model=cap_mim_m3_2 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 0 {name=p141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 1630 0 0 {name=p142 sig_type=std_logic lab=delay}
T {delay, stacked half, terminals reversed: about 10 us from VIN good to the trip of M26} 560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1600 0 0 {name=M25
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
C {devices/lab_pin.sym} 820 1570 0 0 {name=p143 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 820 1600 0 1 {name=p144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1630 0 0 {name=p145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1600 0 0 {name=p146 sig_type=std_logic lab=low}
T {delay reset while VIN is low; the core and headroom conditions gate the clear instead, because gating the delay node with them left the operating point without convergence} 760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1600 0 0 {name=M26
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
C {devices/lab_pin.sym} 1020 1570 0 0 {name=p147 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=p148 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=p149 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 980 1600 0 0 {name=p150 sig_type=std_logic lab=delay}
T {delay buffer} 960 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1600 0 0 {name=M27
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
C {devices/lab_pin.sym} 1220 1570 0 0 {name=p151 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=p152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=p153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=p154 sig_type=std_logic lab=delay}
T {delay buffer} 1160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1600 0 0 {name=M28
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
C {devices/lab_pin.sym} 1420 1570 0 0 {name=p155 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=p156 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=p157 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=p158 sig_type=std_logic lab=delayb}
T {release} 1360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2000 0 0 {name=M29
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
C {devices/lab_pin.sym} 20 1970 0 0 {name=p159 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 20 2000 0 1 {name=p160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2030 0 0 {name=p161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2000 0 0 {name=p162 sig_type=std_logic lab=delayb}
T {release} -40 2050 0 0 0.2 0.2 {}
