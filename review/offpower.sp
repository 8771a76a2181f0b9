mikro_throw off-state isolation at 1 GHz, stepped power
.include ../spice/mikro_throw.spice
.include ../spice/mt_buses.spice
.include ../spice/mt_core.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

* POWER LEVELS
* 0, +3, +7, +10 and +13 dBm of available power, each held 400 ns, in one run. Each level then
* starts from the p-wells of the level below, not from the operating point, so it settles sooner
* than a run of its own would, and the corner pays for one operating point instead of five.
* A level changes in the 20 ps after its end, at a zero crossing of the sine, so the measured window
* at the end of each level holds no part of the step. review/offpower.toml must state the same
* powers and dwell.
* 2000 ns at 12.5 ps, 80 points a period, keeps the run near 160k time points.
.param dwell=400n edge=20p
.param emf1={sqrt(8*50*1e-3*10**(0/10))}
.param emf2={sqrt(8*50*1e-3*10**(3/10))}
.param emf3={sqrt(8*50*1e-3*10**(7/10))}
.param emf4={sqrt(8*50*1e-3*10**(10/10))}
.param emf5={sqrt(8*50*1e-3*10**(13/10))}
VAMP AMP 0 pwl(0 {emf1}
+ {1*dwell} {emf1} {1*dwell+edge} {emf2}
+ {2*dwell} {emf2} {2*dwell+edge} {emf3}
+ {3*dwell} {emf3} {3*dwell+edge} {emf4}
+ {4*dwell} {emf4} {4*dwell+edge} {emf5}
+ {5*dwell} {emf5})

* SOURCE AND LOAD
BSRC SRC 0 v=v(AMP)*sin(2*pi*1e9*time)
RSRC SRC RF_IN 50
RLOAD RF_OUT 0 50
CLOAD RF_OUT 0 150f

* SWITCH OPEN
VDD VDD 0 {vdd}
VEN ENS 0 0
REN ENS EN 1k
XDUT RF_IN RF_OUT EN VDD 0 0 mikro_throw

* ACCURACY
* reltol 1e-4, because at the default the output drifted by up to 0.5 dB over a level and read the
* isolation 0.5 to 0.8 dB low at 0 and +3 dBm. Against 1e-5 it reads the isolation within 0.05 dB,
* and the harmonics above -105 dBm within 0.5 dB, in 25% less time.
.options reltol=1e-4

* The source EMF is saved so that the measurement can check each level's power against the stated one.
.save v(SRC) v(RF_OUT)
.control
set filetype=ascii
tran 12.5p 2000n 0 12.5p
write offpower.raw v(src) v(rf_out)
.endc
.end
