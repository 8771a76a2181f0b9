* mt_buses: wiring loads of the GS, GT, VDNW and VPW buses between mt_core, mt_driver and mt_well_bias
* The macro's extraction less the three cells' own, as `make buses` prints them (layout/buses.py).
* The driver and well bias sit right over the core's pins, so each bus is a 2 um met3 drop.
.subckt mt_buses GS GT VDNW VPW VSS
CGS GS VSS 0.18f
CGT GT VSS 0.18f
CDNW VDNW VSS 0.18f
CPW VPW VSS 0.08f
.ends mt_buses
