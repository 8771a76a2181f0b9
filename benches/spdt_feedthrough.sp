mikro_throw_spdt switching transients at every RF port, EN and SEL edges, no RF signal
.include ../spice/mikro_throw_spdt.spice
.include ../spice/mt_core_spdt.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.include ../spice/mt_buses.spice
.param vdd=1.8

* A glitch of a few mV must be read to well under 0.1 mV
.options reltol=1e-4

* PORTS
* no RF signal, each port on its 50 ohm
RSRC RF_IN 0 50
RLOAD1 RF_OUT1 0 50
CLOAD1 RF_OUT1 0 150f
RLOAD2 RF_OUT2 0 50
CLOAD2 RF_OUT2 0 150f

* ENABLE AND SELECT
* EN rises at 5 ns (throw 1 closes), SEL rises at 105 ns (throw 2), SEL falls at 205 ns (throw 1)
* and EN falls at 305 ns, each with 100 ps edges. SEL stays high 100 ns, above its 50 ns minimum.
VENS ENS 0 pwl(0 0 5n 0 5.1n {vdd} 305n {vdd} 305.1n 0)
REN ENS EN 1k
VSELS SELS 0 pwl(0 0 105n 0 105.1n {vdd} 205n {vdd} 205.1n 0)
RSEL SELS SEL 1k

VDD VDD 0 {vdd}
XDUT RF_IN RF_OUT1 RF_OUT2 EN SEL VDD 0 0 0 0 mikro_throw_spdt

.save v(EN) v(SEL) v(RF_IN) v(RF_OUT1) v(RF_OUT2)
.control
set filetype=ascii
tran 25p 405n 0 25p
write feedthrough.raw v(en) v(sel) v(rf_in) v(rf_out1) v(rf_out2)

* HIGHEST AND LOWEST WITHIN 100 NS OF EACH EDGE
let in_mv = v(rf_in)*1e3
let out1_mv = v(rf_out1)*1e3
let out2_mv = v(rf_out2)*1e3

meas tran rf_in_max_en_rise_mv max in_mv from=5n to=105n
meas tran rf_in_min_en_rise_mv min in_mv from=5n to=105n
meas tran rf_out1_max_en_rise_mv max out1_mv from=5n to=105n
meas tran rf_out1_min_en_rise_mv min out1_mv from=5n to=105n
meas tran rf_out2_max_en_rise_mv max out2_mv from=5n to=105n
meas tran rf_out2_min_en_rise_mv min out2_mv from=5n to=105n

meas tran rf_in_max_sel_rise_mv max in_mv from=105n to=205n
meas tran rf_in_min_sel_rise_mv min in_mv from=105n to=205n
meas tran rf_out1_max_sel_rise_mv max out1_mv from=105n to=205n
meas tran rf_out1_min_sel_rise_mv min out1_mv from=105n to=205n
meas tran rf_out2_max_sel_rise_mv max out2_mv from=105n to=205n
meas tran rf_out2_min_sel_rise_mv min out2_mv from=105n to=205n

meas tran rf_in_max_sel_fall_mv max in_mv from=205n to=305n
meas tran rf_in_min_sel_fall_mv min in_mv from=205n to=305n
meas tran rf_out1_max_sel_fall_mv max out1_mv from=205n to=305n
meas tran rf_out1_min_sel_fall_mv min out1_mv from=205n to=305n
meas tran rf_out2_max_sel_fall_mv max out2_mv from=205n to=305n
meas tran rf_out2_min_sel_fall_mv min out2_mv from=205n to=305n

meas tran rf_in_max_en_fall_mv max in_mv from=305n to=405n
meas tran rf_in_min_en_fall_mv min in_mv from=305n to=405n
meas tran rf_out1_max_en_fall_mv max out1_mv from=305n to=405n
meas tran rf_out1_min_en_fall_mv min out1_mv from=305n to=405n
meas tran rf_out2_max_en_fall_mv max out2_mv from=305n to=405n
meas tran rf_out2_min_en_fall_mv min out2_mv from=305n to=405n

* LARGEST AT EITHER OUTPUT, ANY EDGE
let out1_size_mv = abs(out1_mv)
let out2_size_mv = abs(out2_mv)
meas tran rf_out1_peak_mv max out1_size_mv from=5n to=405n
meas tran rf_out2_peak_mv max out2_size_mv from=5n to=405n
let rf_out_peak_mv = rf_out1_peak_mv
if rf_out2_peak_mv > rf_out_peak_mv
  let rf_out_peak_mv = rf_out2_peak_mv
end
print rf_out_peak_mv
.endc
.end
