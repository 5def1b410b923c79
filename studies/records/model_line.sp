model line step, VIN 3.0 to 3.6 V in 1 us and back
.control
pre_osdi $OSDI
.endc
.include card.inc
.temp $TEMP
.options method=gear

vsupply supply 0 pwl(0 3.0 $RISE 3.0 $RISE_END 3.6 $FALL 3.6 $FALL_END 3.0)
rsupply supply vin 0.1
nreg vin vout 0 trim0 trim1 trim2 trim3 bitreg_fit
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

lbond vout pad 1n
resr pad cap 0.3
cout cap 0 $COUT
bload vout 0 i = $LOAD * tanh(max(v(vout), 0) / 0.1)
.nodeset v(vout)=1.8

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) v(vin)
tran 20n $STOP 0 200n
wrdata $NAME.txt v(vout) v(vin)
.endc
.end
