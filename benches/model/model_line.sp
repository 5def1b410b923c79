model line step, VIN 3.6 to 3.0 V in 1 us at 10 mA
.control
pre_osdi $OSDI
.endc
.include card.inc
.temp $TEMP

vsupply supply 0 pwl(0 3.6 20u 3.6 21u 3.0)
rsupply supply vin 0.1
nreg vin vout 0 trim0 trim1 trim2 trim3 bitreg_fit
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* output network and load as in the transistor run
lbond vout pad 1n
resr pad cap 0.1
cout cap 0 100n
bload vout 0 i = 10m * tanh(max(v(vout), 0) / 0.1)
.nodeset v(vout)=1.8

.control
set num_threads=1
save v(vout)
tran 10n 140u 0 50n
meas tran vout_early avg v(vout) from=0 to=10u
meas tran vout_before avg v(vout) from=10u to=20u
meas tran vout_low min v(vout) from=20u to=140u
meas tran vout_high max v(vout) from=20u to=140u
echo "model $&vout_before $&vout_low $&vout_high $&vout_early" > model_line.txt
.endc
.end
