* mt_buses: wiring loads of the GS, GT, VDNW and VPW buses between mt_core, mt_driver and mt_well_bias
.subckt mt_buses GS GT VDNW VPW VSS
* estimates until the macro is drawn: gate buses on metal 2, 300 um each
CGS GS VSS 15f
CGT GT VSS 30f
* well buses
CDNW VDNW VSS 50f
CPW VPW VSS 50f
.ends mt_buses
