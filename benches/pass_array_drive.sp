pass_array drive current with pg 1.5 V below vin and vout held at 1.8 V
.param rsupply=0.05 rgate=20k rhold=0.05

vsupply supply 0 {vdd}
rsupply supply vin {rsupply}
xdut vin pg vout 0 pass_array

* gate buffer output, referred to the pass array's own vin pin
vgate gate_source vin -1.5
rgate gate_source pg {rgate}

* output network, vout held through the bond wire
lbond vout pad 1n
rhold pad hold {rhold}
vhold hold 0 1.8

.control
set num_threads=1
save v(vin) v(pg) v(vout) i(vhold)
op
let current_ma = 1000 * i(vhold)
let vsg = v(vin) - v(pg)
if (abs(v(vout) - 1.8) < 0.02) & (abs(vsg - 1.5) < 0.001) & (current_ma > 0)
  echo "current_ma = $&current_ma"
  echo "vout_v = $&v(vout)"
else
  echo "error: operating point off its target"
end
.endc
.end
