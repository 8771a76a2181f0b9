mikro_throw_spdt switching at 1 GHz, -10 dBm, EN and SEL edges
.include ../spice/mikro_throw_spdt.spice
.include ../spice/mt_core_spdt.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.include ../spice/mt_buses.spice
.param vdd=1.8

* SOURCE AND LOADS
* -10 dBm available: 0.2 V of EMF behind 50 ohm
.param vemf=0.2
VSRC SRC 0 sin(0 {vemf} 1g)
RSRC SRC RF_IN 50
RLOAD1 RF_OUT1 0 50
CLOAD1 RF_OUT1 0 150f
RLOAD2 RF_OUT2 0 50
CLOAD2 RF_OUT2 0 150f

* ENABLE AND SELECT
* EN rises at 50 ns (throw 1 closes), SEL rises at 350 ns (throw 1 opens, throw 2 closes), SEL falls
* at 650 ns (back to throw 1) and EN falls at 950 ns. Each state is held 300 ns, by which the
* envelopes lie within 0.002 dB (on) and 0.08 dB (off) of their values after 600 ns.
VENS ENS 0 pwl(0 0 50n 0 50.1n {vdd} 950n {vdd} 950.1n 0)
REN ENS EN 1k
VSELS SELS 0 pwl(0 0 350n 0 350.1n {vdd} 650n {vdd} 650.1n 0)
RSEL SELS SEL 1k

VDD VDD 0 {vdd}
XDUT RF_IN RF_OUT1 RF_OUT2 EN SEL VDD 0 0 0 0 mikro_throw_spdt

* The series gates, after their gate resistors, for break-before-make, as the extracted core
* names them
.save v(EN) v(SEL) v(RF_OUT1) v(RF_OUT2) v(XDUT.XCORE.XSERIES_1_G1) v(XDUT.XCORE.XSERIES_2_G1)
.control
set filetype=ascii
tran 25p 1250n 0 25p
write switching.raw v(en) v(sel) v(rf_out1) v(rf_out2) v(xdut.xcore.xseries_1_g1) v(xdut.xcore.xseries_2_g1)
.endc
.end
