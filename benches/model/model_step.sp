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

* output network and load as in the transistor run
lbond vout pad 1n
resr pad cap 0.3
cout cap 0 100n
vset setting 0 pwl(0 0.1m 20u 0.1m 20.1u 10m)
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)
.nodeset v(vout)=1.8

.control
set num_threads=1
save v(vout)
tran 5n 50u 0 20n
meas tran vout_settled avg v(vout) from=10u to=20u
meas tran vout_low min v(vout) from=20u to=50u
echo "model $&vout_settled $&vout_low" > model_step.txt
.endc
.end
