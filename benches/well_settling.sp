mt_well_bias settling of VDNW after the supply ramp, loaded by the core
.include ../build/netlist/mt_core.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_buses.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

* SUPPLY
* 0 to vdd in 1 us
VDD VDD 0 pwl(0 0 1u {vdd})

* WELL BIAS
XWELL VDD 0 VDNW VPW mt_well_bias

* CORE, SWITCH OPEN
* The driver is left out: GS is held at 0 and GT is taken from VDD, as its outputs are when open.
XCORE RF_IN RFA RFB 0 VDD VDNW VPW 0 0 PWS PWT1 PWT2
+ PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 mt_core
XPWELL PWS PWT1 PWT2 PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 VDNW mt_pwell
XBUSES 0 VDD VDNW VPW 0 mt_buses
* The schematic core has no deep n-well junction. Magic extracts it from the drawn core as
* 2.01049 pF from VDNW to the substrate net VSS (build/extracted/mt_core.spice, Cw139).
CDNW VDNW 0 2.01049p

* LINE
RSRC RF_IN 0 50
XL1 RFA RFB mt_inductor l=0.75n
XL2 RFB RF_OUT mt_inductor l=0.75n
RLOAD RF_OUT 0 50
CLOAD RF_OUT 0 150f

.save v(VDD) v(VDNW)
.control
tran 10n 8u 0 10n
let gap = v(vdd) - v(vdnw)
meas tran vdd_final find v(vdd) at=8u
let band = 0.01 * vdd_final
meas tran entered when gap=$&band fall=last
meas tran gap_final find gap at=8u
meas tran gap_after find gap at=6u
* The last fall into the band counts only if VDNW is still inside it at the end.
if gap_final < band
  let vdnw_settling_us = (entered - 1u) * 1e6
  let vdnw_gap_uv = gap_after * 1e6
  print vdnw_settling_us vdnw_gap_uv
else
  echo VDNW leaves the 1% band after the last entry
end
.endc
.end
