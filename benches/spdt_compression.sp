mikro_throw_spdt input compression at 1 GHz through the selected throw, the other off, stepped power
.include ../spice/mikro_throw_spdt.spice
.include ../spice/mt_core_spdt.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.include ../spice/mt_buses.spice
.param vdd=1.8
.param sel=0

* POWER LEVELS
* A reference level at 0 dBm, then 2 dB steps from +14 to +20 dBm, each held 470 ns as in the single
* throw's bench. P1dB lies near +16 dBm at every corner, and the drawn SPDT costs about three times
* the single throw's time a point, so the levels are fewer. 2000 ns at 32 ps is about 63k points.
.param pref=0 tref=120n pstart=14 pstep=2 dwell=470n
.param emfref={sqrt(8*50*1e-3*10**(pref/10))}
.param emf0={sqrt(8*50*1e-3*10**(pstart/10))}
.param ratio={10**(pstep/20)}
VAMP AMP 0 pwl(0 {emfref}
+ {tref-20p} {emfref} {tref} {emf0}
+ {tref+1*dwell-20p} {emf0*ratio**0} {tref+1*dwell} {emf0*ratio**1}
+ {tref+2*dwell-20p} {emf0*ratio**1} {tref+2*dwell} {emf0*ratio**2}
+ {tref+3*dwell-20p} {emf0*ratio**2} {tref+3*dwell} {emf0*ratio**3})

* SOURCE AND LOADS
BSRC SRC 0 v=v(AMP)*sin(2*pi*1e9*time)
RSRC SRC RF_IN 50
RLOAD1 RF_OUT1 0 50
CLOAD1 RF_OUT1 0 150f
RLOAD2 RF_OUT2 0 50
CLOAD2 RF_OUT2 0 150f

* CONTROLS
* EN high; SEL low selects throw 1, and sel=1 the mirror run of throw 2
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k
VSEL SELS 0 {sel*vdd}
RSEL SELS SEL 1k
XDUT RF_IN RF_OUT1 RF_OUT2 EN SEL VDD 0 0 0 0 mikro_throw_spdt

* P-WELL JUNCTION DIODES
* The kit's pw2dn diode of each p-well, at the well's own area and perimeter, driven by a voltage
* so that it converges. Its 1 uA voltage at the run's temperature is the forward-bias threshold
* that the fixed stand-ins in mt_pwell_spdt cannot show.
VFWD FWD 0 0
XDPWT1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pwt1} perim={perimeter_pwt1}
XDPWT2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pwt2} perim={perimeter_pwt2}
XDPWS_1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pws} perim={perimeter_pws}
XDPW1A1_1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw1a1} perim={perimeter_pw1a1}
XDPW1A2_1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw1a2} perim={perimeter_pw1a2}
XDPW1B1_1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw1b1} perim={perimeter_pw1b1}
XDPW1B2_1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw1b2} perim={perimeter_pw1b2}
XDPW2A1_1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw2a1} perim={perimeter_pw2a1}
XDPW2A2_1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw2a2} perim={perimeter_pw2a2}
XDPW2B1_1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw2b1} perim={perimeter_pw2b1}
XDPW2B2_1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw2b2} perim={perimeter_pw2b2}
XDPWS_2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pws} perim={perimeter_pws}
XDPW1A1_2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw1a1} perim={perimeter_pw1a1}
XDPW1A2_2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw1a2} perim={perimeter_pw1a2}
XDPW1B1_2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw1b1} perim={perimeter_pw1b1}
XDPW1B2_2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw1b2} perim={perimeter_pw1b2}
XDPW2A1_2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw2a1} perim={perimeter_pw2a1}
XDPW2A2_2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw2a2} perim={perimeter_pw2a2}
XDPW2B1_2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw2b1} perim={perimeter_pw2b1}
XDPW2B2_2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw2b2} perim={perimeter_pw2b2}

.save v(RF_OUT1) v(RF_OUT2) v(XDUT.VDNW) v(XDUT.PWT1) v(XDUT.PWT2) v(XDUT.PWS_1) v(XDUT.PW1A1_1)
+ v(XDUT.PW1A2_1) v(XDUT.PW1B1_1) v(XDUT.PW1B2_1) v(XDUT.PW2A1_1) v(XDUT.PW2A2_1) v(XDUT.PW2B1_1)
+ v(XDUT.PW2B2_1) v(XDUT.PWS_2) v(XDUT.PW1A1_2) v(XDUT.PW1A2_2) v(XDUT.PW1B1_2) v(XDUT.PW1B2_2)
+ v(XDUT.PW2A1_2) v(XDUT.PW2A2_2) v(XDUT.PW2B1_2) v(XDUT.PW2B2_2)
.save v(FWD) @d.xdpwt1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpwt2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpws_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw1a1_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw1a2_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw1b1_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw1b2_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw2a1_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw2a2_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw2b1_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw2b2_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpws_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw1a1_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw1a2_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw1b1_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw1b2_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw2a1_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw2a2_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw2b1_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xdpw2b2_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.control
set filetype=ascii
* Every point of the sweep solves the whole switch, and at ff_cold each one falls back to gmin
* stepping, so 5 mV points keep it to about a minute. The threshold is read by interpolating the
* logarithm of the current, which a junction follows closely between points.
dc VFWD 0 0.9 5m
* Read each diode's own junction current. The current of a source in series is resolved only
* to several uA against the diode's series resistance of about 1e-11 ohm.
let id_pwt1 = @d.xdpwt1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pwt2 = @d.xdpwt2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pws_1 = @d.xdpws_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw1a1_1 = @d.xdpw1a1_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw1a2_1 = @d.xdpw1a2_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw1b1_1 = @d.xdpw1b1_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw1b2_1 = @d.xdpw1b2_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw2a1_1 = @d.xdpw2a1_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw2a2_1 = @d.xdpw2a2_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw2b1_1 = @d.xdpw2b1_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw2b2_1 = @d.xdpw2b2_1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pws_2 = @d.xdpws_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw1a1_2 = @d.xdpw1a1_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw1a2_2 = @d.xdpw1a2_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw1b1_2 = @d.xdpw1b1_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw1b2_2 = @d.xdpw1b2_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw2a1_2 = @d.xdpw2a1_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw2a2_2 = @d.xdpw2a2_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw2b1_2 = @d.xdpw2b1_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw2b2_2 = @d.xdpw2b2_2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
write pw2dn.raw v(fwd) id_pwt1 id_pwt2 id_pws_1 id_pw1a1_1 id_pw1a2_1 id_pw1b1_1 id_pw1b2_1 id_pw2a1_1 id_pw2a2_1 id_pw2b1_1 id_pw2b2_1 id_pws_2 id_pw1a1_2 id_pw1a2_2 id_pw1b1_2 id_pw1b2_2 id_pw2a1_2 id_pw2a2_2 id_pw2b1_2 id_pw2b2_2
tran 32p 2000n 0 32p
write compression.raw v(rf_out1) v(rf_out2) v(xdut.vdnw) v(xdut.pwt1) v(xdut.pwt2) v(xdut.pws_1) v(xdut.pw1a1_1) v(xdut.pw1a2_1) v(xdut.pw1b1_1) v(xdut.pw1b2_1) v(xdut.pw2a1_1) v(xdut.pw2a2_1) v(xdut.pw2b1_1) v(xdut.pw2b2_1) v(xdut.pws_2) v(xdut.pw1a1_2) v(xdut.pw1a2_2) v(xdut.pw1b1_2) v(xdut.pw1b2_2) v(xdut.pw2a1_2) v(xdut.pw2a2_2) v(xdut.pw2b1_2) v(xdut.pw2b2_2)
.endc
.end
