mikro_throw large signal below 100 MHz, device stress and compression
.include ../spice/mikro_throw.spice
.include ../spice/mt_buses.spice
.include ../spice/mt_core.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8
.param freq=10e6 pin=7 enable=1

* TIMING
* Settle for 400 ns, over three times the slowest p-well time constant of the extracted core at tt
* (about 130 ns), and three periods more, then measure four.
.param settle={400n + 3/freq}
.param tstep={1/(200*freq)}
.param tstop={settle + 4/freq}

* SOURCE AND LOAD
.param emf={sqrt(8*50*1e-3*10**(pin/10))}
VSRC SRC 0 sin(0 {emf} {freq})
RSRC SRC RF_IN 50
RLOAD RF_OUT 0 50
CLOAD RF_OUT 0 150f

VDD VDD 0 {vdd}
VEN ENS 0 {enable*vdd}
REN ENS EN 1k
XDUT RF_IN RF_OUT EN VDD 0 0 mikro_throw

* DEVICE TERMINALS
* Gates are probed after their gate resistors. Sources on VSS and VSST are ground here.
* Inner nets of the core are saved as the schematic names them and as the flat extracted
* netlist does (XTERM.G1 becomes XTERM_G1), because signoff does not rename probes through
* XCORE inside mikro_throw. ngspice drops the spelling that does not exist without a word,
* so measure/peaks.py fails the run unless exactly one of the two was written.
.save v(RF_IN) v(RF_OUT) v(XDUT.RFA) v(XDUT.RFB)
.save v(XDUT.XCORE.XTERM.T) v(XDUT.XCORE.XTERM.MID) v(XDUT.XCORE.XTERM.G1) v(XDUT.XCORE.XTERM.G2)
.save v(XDUT.XCORE.XSERIES.G1)
.save v(XDUT.XCORE.XSHUNT1.MIDA) v(XDUT.XCORE.XSHUNT1.MIDB)
+ v(XDUT.XCORE.XSHUNT1.GA1) v(XDUT.XCORE.XSHUNT1.GA2) v(XDUT.XCORE.XSHUNT1.GB1) v(XDUT.XCORE.XSHUNT1.GB2)
.save v(XDUT.XCORE.XSHUNT2.MIDA) v(XDUT.XCORE.XSHUNT2.MIDB)
+ v(XDUT.XCORE.XSHUNT2.GA1) v(XDUT.XCORE.XSHUNT2.GA2) v(XDUT.XCORE.XSHUNT2.GB1) v(XDUT.XCORE.XSHUNT2.GB2)
.save v(XDUT.XCORE.XTERM_T) v(XDUT.XCORE.XTERM_MID) v(XDUT.XCORE.XTERM_G1) v(XDUT.XCORE.XTERM_G2)
.save v(XDUT.XCORE.XSERIES_G1)
.save v(XDUT.XCORE.XSHUNT1_MIDA) v(XDUT.XCORE.XSHUNT1_MIDB)
+ v(XDUT.XCORE.XSHUNT1_GA1) v(XDUT.XCORE.XSHUNT1_GA2) v(XDUT.XCORE.XSHUNT1_GB1) v(XDUT.XCORE.XSHUNT1_GB2)
.save v(XDUT.XCORE.XSHUNT2_MIDA) v(XDUT.XCORE.XSHUNT2_MIDB)
+ v(XDUT.XCORE.XSHUNT2_GA1) v(XDUT.XCORE.XSHUNT2_GA2) v(XDUT.XCORE.XSHUNT2_GB1) v(XDUT.XCORE.XSHUNT2_GB2)
* P-WELLS
* Probed at the top level, where mt_core's p-well ports meet mt_pwell.
.save v(XDUT.PWS) v(XDUT.PWT1) v(XDUT.PWT2)
+ v(XDUT.PW1A1) v(XDUT.PW1A2) v(XDUT.PW1B1) v(XDUT.PW1B2)
+ v(XDUT.PW2A1) v(XDUT.PW2A2) v(XDUT.PW2B1) v(XDUT.PW2B2)
.tran {tstep} {tstop} 0 {tstep}

.control
set filetype=ascii
run
write lowfreq.raw
.endc
.end
