mikro_throw_spdt S-parameters, throw 1 on, with VSS1 and VSS2 sharing the rated return
.include ../spice/mikro_throw_spdt.spice
.include ../spice/mt_core_spdt.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.include ../spice/mt_buses.spice
.param vdd=1.8

VDD VDD 0 {vdd}
* throw 1 selected and on
VEN ENS 0 {vdd}
REN ENS EN 1k
VSEL SELS 0 0
RSEL SELS SEL 1k

V1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
V2 RF_OUT1 0 dc 0 ac 0 portnum 2 z0 50
V3 RF_OUT2 0 dc 0 ac 0 portnum 3 z0 50
CLOAD1 RF_OUT1 0 150f
CLOAD2 RF_OUT2 0 150f

* The on throw's line current returns through its shunts, and the off throw's shunts hold RF_OUT2
* to theirs, so VSS1 and VSS2 are joined off the chip through the largest impedance allowed.
RRET RET RETL 0.1
LRET RETL 0 40p
XDUT RF_IN RF_OUT1 RF_OUT2 EN SEL VDD 0 RET RET 0 mikro_throw_spdt

.control
set filetype=ascii
sp lin 400 10meg 3g
write sparam.raw frequency S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
