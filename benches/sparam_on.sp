mikro_throw S-parameters, switch on
.include ../spice/mikro_throw.spice
.include ../spice/mt_buses.spice
.include ../spice/mt_core.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

VDD VDD 0 {vdd}
* EN held high through the source resistance of a CMOS pin
VEN ENS 0 {vdd}
REN ENS EN 1k
V1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
V2 RF_OUT 0 dc 0 ac 0 portnum 2 z0 50
* only the load capacitance: port 2's z0 is the 50 ohm load
* make touchstone sets cload=0 for the switch alone
.param cload=150f
CLOAD RF_OUT 0 {cload}
XDUT RF_IN RF_OUT EN VDD 0 0 mikro_throw

.control
set filetype=ascii
sp lin 400 10meg 3g
write sparam.raw frequency S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
