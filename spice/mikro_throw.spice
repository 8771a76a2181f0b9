* mikro_throw: nonreflective SPST switch, 10 MHz to 3 GHz
.subckt mikro_throw RF_IN RF_OUT EN VDD VSS VSST
XCORE RF_IN RFA RFB GS GT VDNW VPW VSS VSST PWS PWT1 PWT2
+ PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 mt_core
XPWELL PWS PWT1 PWT2 PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 VDNW mt_pwell
* C = 300 fF per section and Z0 = 50 ohm give L = Z0^2 C
XL1 RFA RFB mt_inductor l=0.75n
XL2 RFB RF_OUT mt_inductor l=0.75n
XDRIVER EN GS GT VDD VSS mt_driver
XWELL VDD VSS VDNW VPW mt_well_bias
XBUSES GS GT VDNW VPW VSS mt_buses
.ends mikro_throw
