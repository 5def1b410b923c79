* the core opened at ea and pg: ea and pg are held by sources, vout by a
* source at 1.8 V, and the ota and follower take their bias from the deck's bias.inc
vsupply vin 0 {vdd}
xea vin 0 vref fb ea ibias_ea rc error_amp
xbuf vin 0 ea pg ibias_buf hold gate_buffer
xpass vin pg vout 0 pass_array
vfb fb vref dc 0
vea ea 0 dc {ea_level}
vpg pg 0 dc {pg_level}
vdrain vout 0 dc 1.8

* route loads of the regulator
cw_vref vref 0 20f
cw_ea ea 0 15f
cw_pg pg 0 50f
cw_hold hold 0 40f
