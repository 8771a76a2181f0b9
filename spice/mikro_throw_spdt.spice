* mikro_throw_spdt: nonreflective SPDT switch sharing the termination, 10 MHz to 3 GHz
.subckt mikro_throw_spdt RF_IN RF_OUT1 RF_OUT2 EN SEL VDD VSS VSS1 VSS2 VSST
XCORE RF_IN RFA1 RFB1 RFA2 RFB2 GS1 GT1 GS2 GT2 GTT VDNW VPW VSS VSS1 VSS2 VSST
+ PWT1 PWT2 PWS_1 PW1A1_1 PW1A2_1 PW1B1_1 PW1B2_1 PW2A1_1 PW2A2_1 PW2B1_1 PW2B2_1
+ PWS_2 PW1A1_2 PW1A2_2 PW1B1_2 PW1B2_2 PW2A1_2 PW2A2_2 PW2B1_2 PW2B2_2 mt_core_spdt
XPWELL PWT1 PWT2 PWS_1 PW1A1_1 PW1A2_1 PW1B1_1 PW1B2_1 PW2A1_1 PW2A2_1 PW2B1_1 PW2B2_1
+ PWS_2 PW1A1_2 PW1A2_2 PW1B1_2 PW1B2_2 PW2A1_2 PW2A2_2 PW2B1_2 PW2B2_2 VDNW mt_pwell_spdt

* LINES
* each throw is the single throw's two-section 50 ohm line
XL1_1 RFA1 RFB1 mt_inductor l=0.75n
XL2_1 RFB1 RF_OUT1 mt_inductor l=0.75n
XL1_2 RFA2 RFB2 mt_inductor l=0.75n
XL2_2 RFB2 RF_OUT2 mt_inductor l=0.75n

XDRIVER EN SEL GS1 GT1 GS2 GT2 GTT VDD VSS mt_driver_spdt
XWELL VDD VSS VDNW VPW mt_well_bias

* BUS LOADS
* the single throw's, once for each throw's GS and GT
XBUSES1 GS1 GT1 VDNW VPW VSS mt_buses
XBUSES2 GS2 GT2 VDNW VPW VSS mt_buses
.ends mikro_throw_spdt
