model load-step train, 0.1 to 10 mA in 100 ns at 50% duty
.control
pre_osdi $OSDI
.endc
.include card.inc
.temp $TEMP
.options method=gear

vsupply supply 0 $VDD
rsupply supply vin 0.1
nreg vin vout 0 trim0 trim1 trim2 trim3 bitreg_fit
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

lbond vout pad 1n
resr pad cap 0.3
cout cap 0 $COUT
vset setting 0 pulse(0.1m 10m $DELAY 100n 100n $WIDTH $PERIOD)
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)
.nodeset v(vout)=1.8

* gear, because trapezoidal steps alternate by about 2 mV at light load on 1 uF
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) v(setting)
tran 20n $STOP 0 200n
wrdata $NAME.txt v(vout) v(setting)
.endc
.end
