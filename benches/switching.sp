mikro_throw switching times at 1 GHz, -10 dBm
.include ../spice/mikro_throw.spice
.include ../spice/mt_buses.spice
.include ../spice/mt_core.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

* SOURCE AND LOAD
* -10 dBm available: 0.2 V of EMF behind 50 ohm
.param vemf=0.2
VSRC SRC 0 sin(0 {vemf} 1g)
RSRC SRC RF_IN 50
RLOAD RF_OUT 0 50
CLOAD RF_OUT 0 150f

* ENABLE
* rises at 50 ns and falls at 650 ns with 100 ps edges, each state held 600 ns for the p-well tails
VENS ENS 0 pwl(0 0 50n 0 50.1n {vdd} 650n {vdd} 650.1n 0)
REN ENS EN 1k

VDD VDD 0 {vdd}
XDUT RF_IN RF_OUT EN VDD 0 0 mikro_throw

.save v(EN) v(RF_OUT)
.control
set filetype=ascii
tran 25p 1250n 0 25p
write switching.raw v(en) v(rf_out)
.endc
.end
