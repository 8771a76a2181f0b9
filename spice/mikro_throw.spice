* mikro_throw: nonreflective SPST switch, 10 MHz to 3 GHz
.subckt mikro_throw RF_IN RF_OUT EN VDD VSS VSST
XCORE RF_IN RFA RFB GS GT VDNW VPW VSS VSST mt_core
* C = 300 fF per section and Z0 = 50 ohm give L = Z0^2 C
XL1 RFA RFB mt_inductor l=0.75n
XL2 RFB RF_OUT mt_inductor l=0.75n
XDRIVER EN GS GT VDD VSS mt_driver
XWELL VDD VSS VDNW VPW mt_well_bias
.ends mikro_throw
