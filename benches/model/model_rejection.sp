model supply rejection at 10 mA
.control
pre_osdi $OSDI
.endc
.include card.inc
.temp $TEMP

vsupply supply 0 dc $VDD ac 1
rsupply supply vin 0.1
nreg vin vout 0 trim0 trim1 trim2 trim3 bitreg_fit
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

lbond vout pad 1n
resr pad cap 0.1
cout cap 0 100n
bload vout 0 i = 10m * tanh(max(v(vout), 0) / 0.1)
.nodeset v(vout)=1.8

.control
set num_threads=1
ac dec 1 100 1meg
let rejection = -db(v(vout) / v(vin))
meas ac low find rejection at=100
meas ac mid find rejection at=10k
meas ac high find rejection at=1meg
echo "model $&low $&mid $&high" > model_rejection.txt
.endc
.end
