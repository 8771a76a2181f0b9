mt_driver delay from EN to GS and GT into the core's gate networks
.include ../build/netlist/mt_core.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_buses.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

* SUPPLIES AND WELLS
VDD VDD 0 {vdd}
VDNW VDNW 0 {vdd}
VPW VPW 0 0

* ENABLE
* rises at 2 ns and falls at 32 ns with 100 ps edges
VENS ENS 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0)
REN ENS EN 1k

XDUT EN GS GT VDD 0 mt_driver

* NEXT STAGE
XCORE RF_IN RFA RFB GS GT VDNW VPW 0 0 PWS PWT1 PWT2
+ PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 mt_core
XPWELL PWS PWT1 PWT2 PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2 VDNW mt_pwell
XBUSES GS GT VDNW VPW 0 mt_buses
RSRC RF_IN 0 50
XL1 RFA RFB mt_inductor l=0.75n
XL2 RFB RF_OUT mt_inductor l=0.75n
RLOAD RF_OUT 0 50
CLOAD RF_OUT 0 150f

.save v(VDD) v(EN) v(GS) v(GT)
.control
tran 5p 42n 0 5p
let half = v(VDD)[0] / 2
meas tran gs_rise_s trig v(EN) val=$&half rise=1 targ v(GS) val=$&half rise=1
meas tran gs_fall_s trig v(EN) val=$&half fall=1 targ v(GS) val=$&half fall=1
meas tran gt_fall_s trig v(EN) val=$&half rise=1 targ v(GT) val=$&half fall=1
meas tran gt_rise_s trig v(EN) val=$&half fall=1 targ v(GT) val=$&half rise=1
let gs_rise_ns = gs_rise_s * 1e9
let gs_fall_ns = gs_fall_s * 1e9
let gt_fall_ns = gt_fall_s * 1e9
let gt_rise_ns = gt_rise_s * 1e9
let delay_ns = gs_rise_ns
if gs_fall_ns > delay_ns
  let delay_ns = gs_fall_ns
end
if gt_fall_ns > delay_ns
  let delay_ns = gt_fall_ns
end
if gt_rise_ns > delay_ns
  let delay_ns = gt_rise_ns
end
print gs_rise_ns
print gs_fall_ns
print gt_fall_ns
print gt_rise_ns
print delay_ns
.endc
.end
