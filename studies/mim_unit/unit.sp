* one stacked Cc unit, the kit's MIM models at tt
.lib PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt

* each half on its own source, as in Cc (metal 4 on rc, metal 3 and 5 on vin)
vlower rc_lower 0 dc 0 ac 1
vupper rc_upper 0 dc 0 ac 1
xlower rc_lower 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xupper 0 rc_upper sky130_fd_pr__cap_mim_m3_2 w=25 l=25

.control
set num_threads=1
ac lin 1 1meg 1meg
let lower_ff = abs(imag(vlower#branch)) / (2 * pi * 1e6) * 1e15
let upper_ff = abs(imag(vupper#branch)) / (2 * pi * 1e6) * 1e15
print lower_ff upper_ff
quit
.endc
.end
