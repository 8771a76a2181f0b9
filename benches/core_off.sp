mt_core alone, switch off, between the two line inductors
.include ../spice/mt_core.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

* BIAS
* Gates and wells from ideal sources, so the figure is the core's own and not the driver's.
VGS GS 0 0
VGT GT 0 {vdd}
VDNW VDNW 0 {vdd}
VPW VPW 0 0

* PORTS
V1 RFI 0 dc 0 ac 1 portnum 1 z0 50
V2 RF_OUT 0 dc 0 ac 0 portnum 2 z0 50
* only the load capacitance: port 2's z0 is the 50 ohm load
CLOAD RF_OUT 0 150f

XCORE RFI RFA RFB GS GT VDNW VPW 0 0 PWS PWT1 PWT2
+ PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 mt_core
XPWELL PWS PWT1 PWT2 PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 VDNW mt_pwell
XL1 RFA RFB mt_inductor l=0.75n
XL2 RFB RF_OUT mt_inductor l=0.75n

.control
set filetype=ascii
sp lin 400 10meg 3g
write sparam.raw frequency S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
