mikro_throw_spdt static supply current and released control pins
.include ../spice/mikro_throw_spdt.spice
.include ../spice/mt_core_spdt.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.include ../spice/mt_buses.spice
.param vdd=1.8

* ENABLE AND SELECT
* throw 1 from 0 to 3 us, throw 2 from 3 to 6 us, open from 6 to 9 us, throw 2 again from 9 us.
* SEL is released at 10 us and EN at 24 us, each read 13 us later. A released pin keeps the
* 2 pF of a tri-stated controller output and board trace.
VENS ENS 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 9u 0 9.0001u {vdd})
BEN ENS EN i=(v(ENS)-v(EN))/1k*(time < 24u ? 1 : 0)
CEN EN 0 2p
VSELS SELS 0 pwl(0 0 3u 0 3.0001u {vdd})
BSEL SELS SEL i=(v(SELS)-v(SEL))/1k*(time < 10u ? 1 : 0)
CSEL SEL 0 2p

RSRC RF_IN 0 50
RLOAD1 RF_OUT1 0 50
CLOAD1 RF_OUT1 0 150f
RLOAD2 RF_OUT2 0 50
CLOAD2 RF_OUT2 0 150f
VDD VDD 0 {vdd}
XDUT RF_IN RF_OUT1 RF_OUT2 EN SEL VDD 0 0 0 0 mikro_throw_spdt

.save i(VDD) v(EN) v(SEL) v(XDUT.GS1) v(XDUT.GS2) v(XDUT.GTT) i(VENS) i(VSELS)
.control
tran 10n 37u 0 10n
let supply = -i(VDD)*1e6
let enable_pin = -i(VENS)*1e6
let select_pin = -i(VSELS)*1e6
meas tran idd_throw1_ua avg supply from=2u to=3u
meas tran idd_throw2_ua avg supply from=5u to=6u
meas tran idd_open_ua avg supply from=8u to=9u
meas tran ien_high_ua avg enable_pin from=5u to=6u
meas tran isel_high_ua avg select_pin from=5u to=6u
meas tran sel_released_v find v(SEL) at=23u
meas tran gs1_sel_released_v find v(XDUT.GS1) at=23u
meas tran gs2_sel_released_v find v(XDUT.GS2) at=23u
meas tran idd_released_ua avg supply from=36u to=37u
meas tran en_released_v find v(EN) at=37u
meas tran gs1_released_v find v(XDUT.GS1) at=37u
meas tran gs2_released_v find v(XDUT.GS2) at=37u
meas tran gtt_released_v find v(XDUT.GTT) at=37u
let idd_ua = idd_throw1_ua
if idd_throw2_ua > idd_ua
  let idd_ua = idd_throw2_ua
end
if idd_open_ua > idd_ua
  let idd_ua = idd_open_ua
end
let gs_released_v = gs1_released_v
if gs2_released_v > gs_released_v
  let gs_released_v = gs2_released_v
end
print idd_ua gs_released_v
.endc
.end
