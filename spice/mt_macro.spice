* mt_macro: the hard macro, mt_core with its driver and well bias
* VDNW and the p-well ports are brought out only so that simulation can hang the junction
* stand-ins of mt_pwell on them; they are left open in use.
.subckt mt_macro RF_IN RFA RFB EN VDD VSS VSST VDNW PWS PWT1 PWT2
+ PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2
XCORE RF_IN RFA RFB GS GT VDNW VPW VSS VSST PWS PWT1 PWT2
+ PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 mt_core
XDRIVER EN GS GT VDD VSS mt_driver
XWELL VDD VSS VDNW VPW mt_well_bias
.ends mt_macro
