* mt_core: termination, series switch and both shunt sections
.subckt mt_core RFI RFA RFB GS GT VDNW VPW VSS VSST
XTERM RFI GT VPW VDNW VSST mt_term
XSERIES RFI RFA GS VPW VDNW mt_series
XSHUNT1 RFA GT VPW VDNW VSS mt_shunt1
XSHUNT2 RFB GT VPW VDNW VSS mt_shunt2

* DEEP N-WELL TO SUBSTRATE
* one deep n-well of about 120 x 60 um under the whole core
CDNWJ VDNW VSS 0.5p

* ESTIMATED WIRE LOADS
* RF line on metal 5, 10 um wide, with VSS on both sides: about 0.1 fF/um
* input pad side, termination and series drain fingers, 200 um of line
CRFI RFI VSS 20f
* series source fingers to shunt 1, 150 um of line
CRFA RFA VSS 15f
* shunt 2 with both arms, 200 um of line
CRFB RFB VSS 20f
* gate buses on metal 2, 300 um each
CGS GS VSS 15f
CGT GT VSS 30f
* well buses
CDNW VDNW VSS 50f
CPW VPW VSS 50f
.ends mt_core
