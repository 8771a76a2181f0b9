mikro_throw switching transients at RF_IN and RF_OUT, no RF signal
.include ../spice/mikro_throw.spice
.include ../spice/mt_buses.spice
.include ../spice/mt_core.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

* A glitch of a few mV must be read to well under 0.1 mV
.options reltol=1e-4

* PORTS
* no RF signal, each port on its 50 ohm
RSRC RF_IN 0 50
RLOAD RF_OUT 0 50
CLOAD RF_OUT 0 150f

* ENABLE
* low from the operating point, rises at 5 ns and falls at 105 ns with 100 ps edges
VENS ENS 0 pwl(0 0 5n 0 5.1n {vdd} 105n {vdd} 105.1n 0)
REN ENS EN 1k

VDD VDD 0 {vdd}
XDUT RF_IN RF_OUT EN VDD 0 0 mikro_throw

.save v(EN) v(RF_IN) v(RF_OUT)
.control
set filetype=ascii
tran 25p 205n 0 25p
write feedthrough.raw v(en) v(rf_in) v(rf_out)

* HIGHEST AND LOWEST WITHIN 100 NS OF EACH EDGE
let in_mv = v(rf_in)*1e3
let out_mv = v(rf_out)*1e3
meas tran rf_in_max_rise_mv max in_mv from=5n to=105n
meas tran rf_in_min_rise_mv min in_mv from=5n to=105n
meas tran rf_out_max_rise_mv max out_mv from=5n to=105n
meas tran rf_out_min_rise_mv min out_mv from=5n to=105n
meas tran rf_in_max_fall_mv max in_mv from=105n to=205n
meas tran rf_in_min_fall_mv min in_mv from=105n to=205n
meas tran rf_out_max_fall_mv max out_mv from=105n to=205n
meas tran rf_out_min_fall_mv min out_mv from=105n to=205n

* LARGEST AT RF_OUT, EITHER EDGE
let out_size_mv = abs(out_mv)
meas tran rf_out_peak_mv max out_size_mv from=5n to=205n
.endc
.end
