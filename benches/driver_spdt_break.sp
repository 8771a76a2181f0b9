mt_driver_spdt break-before-make at SEL edges into the SPDT core's gate networks
.include ../build/netlist/mt_core_spdt.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_buses.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

* SUPPLIES AND WELLS
VDD VDD 0 {vdd}
VDNW VDNW 0 {vdd}
VPW VPW 0 0

* ENABLE AND SELECT
* EN stays high. SEL rises at 2 ns (throw 1 opens, throw 2 closes) and falls 50 ns later, the
* shortest SEL state that the datasheet allows. The replicas settle more slowly than the series
* gates, so a SEL edge that follows the last one sooner shortens the break, and can close the
* other throw while the first still conducts.
VENS ENS 0 {vdd}
REN ENS EN 1k
VSELS SELS 0 pwl(0 0 2n 0 2.1n {vdd} 52n {vdd} 52.1n 0)
RSEL SELS SEL 1k

XDUT EN SEL GS1 GT1 GS2 GT2 GTT VDD 0 mt_driver_spdt

* NEXT STAGE
XCORE RF_IN RFA1 RFB1 RFA2 RFB2 GS1 GT1 GS2 GT2 GTT VDNW VPW 0 0 0 0
+ PWT1 PWT2 PWS_1 PW1A1_1 PW1A2_1 PW1B1_1 PW1B2_1 PW2A1_1 PW2A2_1 PW2B1_1 PW2B2_1
+ PWS_2 PW1A1_2 PW1A2_2 PW1B1_2 PW1B2_2 PW2A1_2 PW2A2_2 PW2B1_2 PW2B2_2 mt_core_spdt
XPWELL PWT1 PWT2 PWS_1 PW1A1_1 PW1A2_1 PW1B1_1 PW1B2_1 PW2A1_1 PW2A2_1 PW2B1_1 PW2B2_1
+ PWS_2 PW1A1_2 PW1A2_2 PW1B1_2 PW1B2_2 PW2A1_2 PW2A2_2 PW2B1_2 PW2B2_2 VDNW mt_pwell_spdt
XBUSES1 GS1 GT1 VDNW VPW 0 mt_buses
XBUSES2 GS2 GT2 VDNW VPW 0 mt_buses
RSRC RF_IN 0 50
XL1_1 RFA1 RFB1 mt_inductor l=0.75n
XL2_1 RFB1 RF_OUT1 mt_inductor l=0.75n
XL1_2 RFA2 RFB2 mt_inductor l=0.75n
XL2_2 RFB2 RF_OUT2 mt_inductor l=0.75n
RLOAD1 RF_OUT1 0 50
CLOAD1 RF_OUT1 0 150f
RLOAD2 RF_OUT2 0 50
CLOAD2 RF_OUT2 0 150f

.save v(SEL) v(xcore.xseries_1.g1) v(xcore.xseries_2.g1)
.control
tran 20p 82n 0 20p
meas tran open1_s when v(xcore.xseries_1.g1)=0.3 fall=1
meas tran close2_s when v(xcore.xseries_2.g1)=0.3 rise=1
meas tran open2_s when v(xcore.xseries_2.g1)=0.3 fall=1 td=52n
meas tran close1_s when v(xcore.xseries_1.g1)=0.3 rise=1 td=52n
let break_rise_ns = (close2_s - open1_s) * 1e9
let break_fall_ns = (close1_s - open2_s) * 1e9
let break_ns = break_rise_ns
if break_fall_ns < break_ns
  let break_ns = break_fall_ns
end
print break_rise_ns
print break_fall_ns
print break_ns
.endc
.end
