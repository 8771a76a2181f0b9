mikro_throw_spdt large signal below 100 MHz, device stress, gain and isolation
.include ../spice/mikro_throw_spdt.spice
.include ../spice/mt_core_spdt.spice
.include ../spice/mt_pwell.spice
.include ../spice/mt_inductor.spice
.include ../spice/mt_buses.spice
.param vdd=1.8
.param freq=10e6 pin=7 enable=1

* TIMING
* Settle for 400 ns, over three times the slowest p-well time constant, and three periods
* more, then measure four.
.param settle={400n + 3/freq}
.param tstep={1/(200*freq)}
.param tstop={settle + 4/freq}

* SOURCE AND LOADS
.param emf={sqrt(8*50*1e-3*10**(pin/10))}
VSRC SRC 0 sin(0 {emf} {freq})
RSRC SRC RF_IN 50
RLOAD1 RF_OUT1 0 50
CLOAD1 RF_OUT1 0 150f
RLOAD2 RF_OUT2 0 50
CLOAD2 RF_OUT2 0 150f

* CONTROLS
* EN high closes throw 1, as SEL is held low; EN low opens both throws
VDD VDD 0 {vdd}
VEN ENS 0 {enable*vdd}
REN ENS EN 1k
VSEL SELS 0 0
RSEL SELS SEL 1k
XDUT RF_IN RF_OUT1 RF_OUT2 EN SEL VDD 0 0 0 0 mikro_throw_spdt

* DEVICE TERMINALS
* Gates are probed after their gate resistors. Sources on VSS1, VSS2 and VSST are ground here.
* The core runs from its leaves' schematics, so inner nets keep their hierarchical names.
.save v(RF_IN) v(RF_OUT1) v(RF_OUT2) v(XDUT.RFA1) v(XDUT.RFB1) v(XDUT.RFA2) v(XDUT.RFB2)
.save v(XDUT.XCORE.XTERM.T) v(XDUT.XCORE.XTERM.MID) v(XDUT.XCORE.XTERM.G1) v(XDUT.XCORE.XTERM.G2)
.save v(XDUT.XCORE.XSERIES_1.G1) v(XDUT.XCORE.XSERIES_2.G1)
.save v(XDUT.XCORE.XSHUNT1_1.MIDA) v(XDUT.XCORE.XSHUNT1_1.MIDB)
+ v(XDUT.XCORE.XSHUNT1_1.GA1) v(XDUT.XCORE.XSHUNT1_1.GA2) v(XDUT.XCORE.XSHUNT1_1.GB1) v(XDUT.XCORE.XSHUNT1_1.GB2)
.save v(XDUT.XCORE.XSHUNT2_1.MIDA) v(XDUT.XCORE.XSHUNT2_1.MIDB)
+ v(XDUT.XCORE.XSHUNT2_1.GA1) v(XDUT.XCORE.XSHUNT2_1.GA2) v(XDUT.XCORE.XSHUNT2_1.GB1) v(XDUT.XCORE.XSHUNT2_1.GB2)
.save v(XDUT.XCORE.XSHUNT1_2.MIDA) v(XDUT.XCORE.XSHUNT1_2.MIDB)
+ v(XDUT.XCORE.XSHUNT1_2.GA1) v(XDUT.XCORE.XSHUNT1_2.GA2) v(XDUT.XCORE.XSHUNT1_2.GB1) v(XDUT.XCORE.XSHUNT1_2.GB2)
.save v(XDUT.XCORE.XSHUNT2_2.MIDA) v(XDUT.XCORE.XSHUNT2_2.MIDB)
+ v(XDUT.XCORE.XSHUNT2_2.GA1) v(XDUT.XCORE.XSHUNT2_2.GA2) v(XDUT.XCORE.XSHUNT2_2.GB1) v(XDUT.XCORE.XSHUNT2_2.GB2)

* P-WELLS
* Probed at the top level, where mt_core_spdt's p-well ports meet mt_pwell_spdt.
.save v(XDUT.PWT1) v(XDUT.PWT2)
+ v(XDUT.PWS_1) v(XDUT.PW1A1_1) v(XDUT.PW1A2_1) v(XDUT.PW1B1_1) v(XDUT.PW1B2_1)
+ v(XDUT.PW2A1_1) v(XDUT.PW2A2_1) v(XDUT.PW2B1_1) v(XDUT.PW2B2_1)
+ v(XDUT.PWS_2) v(XDUT.PW1A1_2) v(XDUT.PW1A2_2) v(XDUT.PW1B1_2) v(XDUT.PW1B2_2)
+ v(XDUT.PW2A1_2) v(XDUT.PW2A2_2) v(XDUT.PW2B1_2) v(XDUT.PW2B2_2)

* OFF SERIES DEVICE
* Drain current of throw 2's series device, the kit's BSIM4 instance inside sky130_fd_pr__nfet_01v8
.save @m.xdut.xcore.xseries_2.xm1.msky130_fd_pr__nfet_01v8[id]
.tran {tstep} {tstop} 0 {tstep}

.control
set filetype=ascii
run
write lowfreq.raw
.endc
.end
