* mt_core_spdt: the termination at RFI and two arms, each a series switch and two shunt sections
* Each throw's shunts return to their own pin, VSS1 or VSS2, so that the on throw's line current
* does not lift the off throw's shunt ground. VSS is the substrate under both arms.
.subckt mt_core_spdt RFI RFA1 RFB1 RFA2 RFB2 GS1 GT1 GS2 GT2 GTT VDNW VPW VSS VSS1 VSS2 VSST
+ PWT1 PWT2 PWS_1 PW1A1_1 PW1A2_1 PW1B1_1 PW1B2_1 PW2A1_1 PW2A2_1 PW2B1_1 PW2B2_1
+ PWS_2 PW1A1_2 PW1A2_2 PW1B1_2 PW1B2_2 PW2A1_2 PW2A2_2 PW2B1_2 PW2B2_2
XTERM RFI GTT VPW VDNW VSST PWT1 PWT2 mt_term

* THROW 1
XSERIES_1 RFI RFA1 GS1 VPW VDNW PWS_1 mt_series
XSHUNT1_1 RFA1 GT1 VPW VDNW VSS1 PW1A1_1 PW1A2_1 PW1B1_1 PW1B2_1 mt_shunt1
XSHUNT2_1 RFB1 GT1 VPW VDNW VSS1 PW2A1_1 PW2A2_1 PW2B1_1 PW2B2_1 mt_shunt2

* THROW 2
XSERIES_2 RFI RFA2 GS2 VPW VDNW PWS_2 mt_series
XSHUNT1_2 RFA2 GT2 VPW VDNW VSS2 PW1A1_2 PW1A2_2 PW1B1_2 PW1B2_2 mt_shunt1
XSHUNT2_2 RFB2 GT2 VPW VDNW VSS2 PW2A1_2 PW2A2_2 PW2B1_2 PW2B2_2 mt_shunt2

.ends mt_core_spdt
