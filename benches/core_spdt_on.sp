mt_core_spdt alone, throw 1 on and throw 2 off, each arm between its two line inductors
.include ../spice/mt_core_spdt.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

* BIAS
* Gates and wells from ideal sources, so the figure is the core's own and not the driver's.
VGS1 GS1 0 {vdd}
VGT1 GT1 0 0
VGS2 GS2 0 0
VGT2 GT2 0 {vdd}
VGTT GTT 0 0
VDNW VDNW 0 {vdd}
VPW VPW 0 0

* PORTS
V1 RFI 0 dc 0 ac 1 portnum 1 z0 50
V2 RF_OUT1 0 dc 0 ac 0 portnum 2 z0 50
V3 RF_OUT2 0 dc 0 ac 0 portnum 3 z0 50
* only the load capacitance: each output port's z0 is its 50 ohm load
CLOAD1 RF_OUT1 0 150f
CLOAD2 RF_OUT2 0 150f

XCORE RFI RFA1 RFB1 RFA2 RFB2 GS1 GT1 GS2 GT2 GTT VDNW VPW 0 0 0 0
+ PWT1 PWT2 PWS_1 PW1A1_1 PW1A2_1 PW1B1_1 PW1B2_1 PW2A1_1 PW2A2_1 PW2B1_1 PW2B2_1
+ PWS_2 PW1A1_2 PW1A2_2 PW1B1_2 PW1B2_2 PW2A1_2 PW2A2_2 PW2B1_2 PW2B2_2 mt_core_spdt
XPWELL PWT1 PWT2 PWS_1 PW1A1_1 PW1A2_1 PW1B1_1 PW1B2_1 PW2A1_1 PW2A2_1 PW2B1_1 PW2B2_1
+ PWS_2 PW1A1_2 PW1A2_2 PW1B1_2 PW1B2_2 PW2A1_2 PW2A2_2 PW2B1_2 PW2B2_2 VDNW mt_pwell_spdt
XL1_1 RFA1 RFB1 mt_inductor l=0.75n
XL2_1 RFB1 RF_OUT1 mt_inductor l=0.75n
XL1_2 RFA2 RFB2 mt_inductor l=0.75n
XL2_2 RFB2 RF_OUT2 mt_inductor l=0.75n

.control
set filetype=ascii
sp lin 400 10meg 3g
write sparam.raw frequency S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
