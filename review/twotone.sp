mikro_throw two-tone intermodulation at 1 GHz, switch on
.include ../spice/mikro_throw.spice
.include ../spice/mt_buses.spice
.include ../spice/mt_core.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8
.param pin=-6

* TIMING
* Tones at 995 and 1005 MHz repeat together every 200 ns, which is the measured window at the end.
* Before it the run settles for 400 ns, three times the slowest p-well time constant of the
* extracted core at tt (about 130 ns). Steps of at most 5 ps give 200 points a period.
* The record written by review/iip3.py states this timing.
.param settle=400n window=200n tstep=5p
.param tstop={settle + window}

* SOURCE AND LOAD
* Two sine EMFs in series, each with the available power pin into 50 ohm.
.param emf={sqrt(8*50*1e-3*10**(pin/10))}
VTONE1 SRC MID sin(0 {emf} 995e6)
VTONE2 MID 0 sin(0 {emf} 1005e6)
RSRC SRC RF_IN 50
RLOAD RF_OUT 0 50
CLOAD RF_OUT 0 150f

VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k
XDUT RF_IN RF_OUT EN VDD 0 0 mikro_throw

.options reltol=1e-5
.save v(SRC) v(RF_OUT)
.tran {tstep} {tstop} 0 {tstep}

.control
set filetype=ascii
run
write twotone.raw
.endc
.end
