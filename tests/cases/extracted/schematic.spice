* schematic of the test cell, only its .subckt line is read
.subckt fingers vin pg vout vss xhigh=1
XM1 vout pg vin vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=60 nf=3
.ends
