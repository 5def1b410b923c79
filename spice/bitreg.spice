* bitreg, 1.8 V core-supply regulator
.include $ROOT/spice/reference.spice

.subckt bitreg VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3
xcore VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3 pg pg bitreg_core     $ pass gate closed
.ends

* the regulator with its pass gate opened between the follower and the array,
* for the loop bench
.subckt bitreg_open VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3 pg_drive pg
xcore VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3 pg_drive pg bitreg_core
.ends

.subckt bitreg_core VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3 pg_drive pg
xref VIN VSS vref ibias_ea ibias_buf hold_core vref bias_gate bias_gate reference  $ bandgap, bias sinks, core settled
xmon VIN VSS vref ibias_ea hold_core hold brownout                 $ vin detector and the hold latch
xea VIN VSS ss fb ea ibias_ea rc error_amp                          $ ota with rz-cc network
xpon VIN VSS vref fb ss rc ibias_ea hold power_on                   $ soft start, replica preset, clamp
xbuf VIN VSS ea pg_drive ibias_buf hold gate_buffer                 $ pmos follower driving the pass gate
xpass VIN pg VOUT VSS pass_array                                    $ 7,000 um of pass fingers
xdiv VOUT VSS fb TRIM0 TRIM1 TRIM2 TRIM3 trim_divider               $ 16-tap feedback divider

* estimated loads of the routes between cells, which are not drawn; the gate
* bus, the ota's own wiring and the cc array are in the extracted cells
cw_vref vref VSS 20f                                                $ 100 um of m1 to the soft start
cw_ea ea VSS 15f                                                    $ short route to the follower gate
cw_pg pg VSS 50f                                                    $ follower to the pg bars of the array
cw_fb fb VSS 30f                                                    $ divider tap to the ota input
cw_hold hold VSS 40f                                                $ hold fans out to three blocks
.ends
