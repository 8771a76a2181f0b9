mikro_throw static supply current
.include ../spice/mikro_throw.spice
.include ../spice/mt_buses.spice
.include ../spice/mt_core.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

* ENABLE
* high from 0 to 3 us, low from 3 to 6 us, high again and then released at 7 us
* The released pin keeps the 2 pF of a tri-stated controller output and board trace.
VENS ENS 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0 6u 0 6.0001u {vdd})
BEN ENS EN i=(v(ENS)-v(EN))/1k*(time < 7u ? 1 : 0)
CPIN EN 0 2p

RSRC RF_IN 0 50
RLOAD RF_OUT 0 50
CLOAD RF_OUT 0 150f
VDD VDD 0 {vdd}
XDUT RF_IN RF_OUT EN VDD 0 0 mikro_throw

.save i(VDD) v(EN) v(XDUT.GS) v(XDUT.GT) i(VENS)
.control
tran 10n 20u 0 10n
let supply = -i(VDD)*1e6
let pin = -i(VENS)*1e6
meas tran idd_high_ua avg supply from=2u to=3u
meas tran idd_low_ua avg supply from=5u to=6u
meas tran ien_high_ua avg pin from=2u to=3u
meas tran idd_released_ua avg supply from=19u to=20u
meas tran en_released_v find v(EN) at=20u
meas tran gs_released_v find v(XDUT.GS) at=20u
meas tran gt_released_v find v(XDUT.GT) at=20u
let idd_ua = idd_high_ua
if idd_low_ua > idd_high_ua
  let idd_ua = idd_low_ua
end
print idd_ua
.endc
.end
