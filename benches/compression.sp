mikro_throw input compression at 1 GHz, stepped power
.include ../spice/mikro_throw.spice
.include ../spice/mt_buses.spice
.include ../spice/mt_core.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

* POWER LEVELS
* A reference level at 0 dBm, then 1 dB steps from +12 to +24 dBm. Each step is held for 470 ns,
* three times the slowest p-well time constant of the extracted core (156 ns at ss_hot), so its
* gain is read settled. The reference level is shorter because the p-wells hardly move at 0 dBm.
* 6230 ns at 32 ps, 31 points a period, keeps the run under 200k time points.
.param pref=0 tref=120n pstart=12 pstep=1 dwell=470n
.param emfref={sqrt(8*50*1e-3*10**(pref/10))}
.param emf0={sqrt(8*50*1e-3*10**(pstart/10))}
.param ratio={10**(pstep/20)}
VAMP AMP 0 pwl(0 {emfref}
+ {tref-20p} {emfref} {tref} {emf0}
+ {tref+1*dwell-20p} {emf0*ratio**0} {tref+1*dwell} {emf0*ratio**1}   {tref+2*dwell-20p} {emf0*ratio**1} {tref+2*dwell} {emf0*ratio**2}
+ {tref+3*dwell-20p} {emf0*ratio**2} {tref+3*dwell} {emf0*ratio**3}   {tref+4*dwell-20p} {emf0*ratio**3} {tref+4*dwell} {emf0*ratio**4}
+ {tref+5*dwell-20p} {emf0*ratio**4} {tref+5*dwell} {emf0*ratio**5}   {tref+6*dwell-20p} {emf0*ratio**5} {tref+6*dwell} {emf0*ratio**6}
+ {tref+7*dwell-20p} {emf0*ratio**6} {tref+7*dwell} {emf0*ratio**7}   {tref+8*dwell-20p} {emf0*ratio**7} {tref+8*dwell} {emf0*ratio**8}
+ {tref+9*dwell-20p} {emf0*ratio**8} {tref+9*dwell} {emf0*ratio**9}   {tref+10*dwell-20p} {emf0*ratio**9} {tref+10*dwell} {emf0*ratio**10}
+ {tref+11*dwell-20p} {emf0*ratio**10} {tref+11*dwell} {emf0*ratio**11}   {tref+12*dwell-20p} {emf0*ratio**11} {tref+12*dwell} {emf0*ratio**12})

* SOURCE AND LOAD
BSRC SRC 0 v=v(AMP)*sin(2*pi*1e9*time)
RSRC SRC RF_IN 50
RLOAD RF_OUT 0 50
CLOAD RF_OUT 0 150f

VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k
XDUT RF_IN RF_OUT EN VDD 0 0 mikro_throw

* P-WELL JUNCTION DIODES
* The kit's pw2dn diode of each p-well, at the well's own area and perimeter, driven by a voltage
* so that it converges. Its 1 uA voltage at the run's temperature is the forward-bias threshold
* that the fixed stand-ins in mt_pwell cannot show.
VFWD FWD 0 0
XDPWS FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pws} perim={perimeter_pws}
XDPWT1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pwt1} perim={perimeter_pwt1}
XDPWT2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pwt2} perim={perimeter_pwt2}
XDPW1A1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw1a1} perim={perimeter_pw1a1}
XDPW1A2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw1a2} perim={perimeter_pw1a2}
XDPW1B1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw1b1} perim={perimeter_pw1b1}
XDPW1B2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw1b2} perim={perimeter_pw1b2}
XDPW2A1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw2a1} perim={perimeter_pw2a1}
XDPW2A2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw2a2} perim={perimeter_pw2a2}
XDPW2B1 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw2b1} perim={perimeter_pw2b1}
XDPW2B2 FWD 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={area_pw2b2} perim={perimeter_pw2b2}

.save v(RF_OUT) v(XDUT.VDNW) v(XDUT.PWS) v(XDUT.PWT1) v(XDUT.PWT2) v(XDUT.PW1A1) v(XDUT.PW1A2) v(XDUT.PW1B1) v(XDUT.PW1B2) v(XDUT.PW2A1) v(XDUT.PW2A2) v(XDUT.PW2B1) v(XDUT.PW2B2)
.save v(FWD) @d.xdpws.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xdpwt1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xdpwt2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xdpw1a1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xdpw1a2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xdpw1b1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xdpw1b2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xdpw2a1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xdpw2a2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xdpw2b1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xdpw2b2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.control
set filetype=ascii
dc VFWD 0 0.9 1m
* Read each diode's own junction current. The current of a source in series is resolved only
* to several uA against the diode's series resistance of about 1e-11 ohm.
let id_pws = @d.xdpws.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pwt1 = @d.xdpwt1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pwt2 = @d.xdpwt2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw1a1 = @d.xdpw1a1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw1a2 = @d.xdpw1a2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw1b1 = @d.xdpw1b1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw1b2 = @d.xdpw1b2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw2a1 = @d.xdpw2a1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw2a2 = @d.xdpw2a2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw2b1 = @d.xdpw2b1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let id_pw2b2 = @d.xdpw2b2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
write pw2dn.raw v(fwd) id_pws id_pwt1 id_pwt2 id_pw1a1 id_pw1a2 id_pw1b1 id_pw1b2 id_pw2a1 id_pw2a2 id_pw2b1 id_pw2b2
tran 32p 6230n 0 32p
write compression.raw v(rf_out) v(xdut.vdnw) v(xdut.pws) v(xdut.pwt1) v(xdut.pwt2) v(xdut.pw1a1) v(xdut.pw1a2) v(xdut.pw1b1) v(xdut.pw1b2) v(xdut.pw2a1) v(xdut.pw2a2) v(xdut.pw2b1) v(xdut.pw2b2)
.endc
.end
