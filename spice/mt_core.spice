* mt_core: termination, series switch and both shunt sections
.subckt mt_core RFI RFA RFB GS GT VDNW VPW VSS VSST PWS PWT1 PWT2
+ PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2
XTERM RFI GT VPW VDNW VSST PWT1 PWT2 mt_term
XSERIES RFI RFA GS VPW VDNW PWS mt_series
XSHUNT1 RFA GT VPW VDNW VSS PW1A1 PW1A2 PW1B1 PW1B2 mt_shunt1
XSHUNT2 RFB GT VPW VDNW VSS PW2A1 PW2A2 PW2B1 PW2B2 mt_shunt2
.ends mt_core
