pass array check
.param iload=10m
Vin vin 0 {vdd}
Vg pg 0 {vdd-1.5}
Vo vout 0 1.8
xpa vin pg vout pass_array
.control
set num_threads=1
op
print -i(vo)
.endc
.end
