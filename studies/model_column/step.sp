model wake-up load step, 0.1 to 10 mA in 100 ns
.control
pre_osdi $OSDI
.endc
.include card.inc
.temp $TEMP

vsupply vin 0 $VDD
nreg vin vout 0 trim0 trim1 trim2 trim3 bitreg_fit
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
lbond vout pad 1n
resr pad cap $ESR
cout cap 0 100n
vset setting 0 pwl(0 0.1m 100u 0.1m 100.1u 10m)
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)
.nodeset v(vout)=1.8

.control
set num_threads=1
save v(vout)
tran 5n 600u 0 20n
meas tran vout_settled avg v(vout) from=90u to=100u
meas tran vout_low min v(vout) from=100u to=130u
meas tran vout_loaded find v(vout) at=600u
echo "model $&vout_settled $&vout_low $&vout_loaded" > step.txt
.endc
.end
