mikro_throw_spdt S-parameters in its three states
.include ../spice/mikro_throw_spdt.spice
.include ../spice/mt_core_spdt.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.include ../spice/mt_buses.spice
.param vdd=1.8
.param en=1 sel=0

VDD VDD 0 {vdd}
* EN and SEL through the source resistance of a CMOS pin; the control block steps the states
VEN ENS 0 {en*vdd}
REN ENS EN 1k
VSEL SELS 0 {sel*vdd}
RSEL SELS SEL 1k

* PORTS
* each output's z0 is its 50 ohm load, so only the load capacitance is added
* make touchstone sets cload=0 for the switch alone
.param cload=150f
V1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
V2 RF_OUT1 0 dc 0 ac 0 portnum 2 z0 50
V3 RF_OUT2 0 dc 0 ac 0 portnum 3 z0 50
CLOAD1 RF_OUT1 0 {cload}
CLOAD2 RF_OUT2 0 {cload}
XDUT RF_IN RF_OUT1 RF_OUT2 EN SEL VDD 0 0 0 0 mikro_throw_spdt

.control
set filetype=ascii
sp lin 400 10meg 3g
write throw1.raw frequency S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
alterparam sel=1
reset
sp lin 400 10meg 3g
write throw2.raw frequency S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
alterparam en=0
reset
sp lin 400 10meg 3g
write open.raw frequency S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
