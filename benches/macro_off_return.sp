mt_macro isolation, switch off, with the rated shared ground return
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

VDD VDD 0 {vdd}
* EN held low through the source resistance of a CMOS pin
VEN ENS 0 0
REN ENS EN 1k
V1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
V2 RF_OUT 0 dc 0 ac 0 portnum 2 z0 50
* only the load capacitance: port 2's z0 is the 50 ohm load
CLOAD RF_OUT 0 150f
* VSS and VSST joined off the chip and returned through the largest impedance the datasheet allows
RRET RET RETL 0.1
LRET RETL 0 40p

XDUT RF_IN RFA RFB EN VDD RET RET VDNW PWS PWT1 PWT2
+ PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 mt_macro
XPWELL PWS PWT1 PWT2 PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 VDNW mt_pwell
* C = 300 fF per section and Z0 = 50 ohm give L = Z0^2 C
XL1 RFA RFB mt_inductor l=0.75n
XL2 RFB RF_OUT mt_inductor l=0.75n

.control
set filetype=ascii
sp lin 400 10meg 3g
write sparam.raw frequency S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
