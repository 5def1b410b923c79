model settled output at every trim code and both load ends
.control
pre_osdi $OSDI
.endc
.include card.inc
.temp $TEMP

vsupply vin 0 $VDD
nreg vin vout 0 trim0 trim1 trim2 trim3 bitreg_fit
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
* load current in amps on vset; it falls away below about 0.2 V, as the core's does
vset setting 0 dc 0.1m
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)
.nodeset v(vout)=1.8

.control
set num_threads=1
echo code load vout > dc.txt
$RUNS
.endc
.end
