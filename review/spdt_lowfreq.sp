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
* The extracted core is flat, so an inner net such as XSERIES_2.G1 is XSERIES_2_G1 there.
.save v(RF_IN) v(RF_OUT1) v(RF_OUT2) v(XDUT.RFA1) v(XDUT.RFB1) v(XDUT.RFA2) v(XDUT.RFB2)
.save v(XDUT.XCORE.XTERM_T) v(XDUT.XCORE.XTERM_MID) v(XDUT.XCORE.XTERM_G1) v(XDUT.XCORE.XTERM_G2)
.save v(XDUT.XCORE.XSERIES_1_G1) v(XDUT.XCORE.XSERIES_2_G1)
.save v(XDUT.XCORE.XSHUNT1_1_MIDA) v(XDUT.XCORE.XSHUNT1_1_MIDB)
+ v(XDUT.XCORE.XSHUNT1_1_GA1) v(XDUT.XCORE.XSHUNT1_1_GA2) v(XDUT.XCORE.XSHUNT1_1_GB1) v(XDUT.XCORE.XSHUNT1_1_GB2)
.save v(XDUT.XCORE.XSHUNT2_1_MIDA) v(XDUT.XCORE.XSHUNT2_1_MIDB)
+ v(XDUT.XCORE.XSHUNT2_1_GA1) v(XDUT.XCORE.XSHUNT2_1_GA2) v(XDUT.XCORE.XSHUNT2_1_GB1) v(XDUT.XCORE.XSHUNT2_1_GB2)
.save v(XDUT.XCORE.XSHUNT1_2_MIDA) v(XDUT.XCORE.XSHUNT1_2_MIDB)
+ v(XDUT.XCORE.XSHUNT1_2_GA1) v(XDUT.XCORE.XSHUNT1_2_GA2) v(XDUT.XCORE.XSHUNT1_2_GB1) v(XDUT.XCORE.XSHUNT1_2_GB2)
.save v(XDUT.XCORE.XSHUNT2_2_MIDA) v(XDUT.XCORE.XSHUNT2_2_MIDB)
+ v(XDUT.XCORE.XSHUNT2_2_GA1) v(XDUT.XCORE.XSHUNT2_2_GA2) v(XDUT.XCORE.XSHUNT2_2_GB1) v(XDUT.XCORE.XSHUNT2_2_GB2)

* P-WELLS
* Probed at the top level, where mt_core_spdt's p-well ports meet mt_pwell_spdt.
.save v(XDUT.PWT1) v(XDUT.PWT2)
+ v(XDUT.PWS_1) v(XDUT.PW1A1_1) v(XDUT.PW1A2_1) v(XDUT.PW1B1_1) v(XDUT.PW1B2_1)
+ v(XDUT.PW2A1_1) v(XDUT.PW2A2_1) v(XDUT.PW2B1_1) v(XDUT.PW2B2_1)
+ v(XDUT.PWS_2) v(XDUT.PW1A1_2) v(XDUT.PW1A2_2) v(XDUT.PW1B1_2) v(XDUT.PW1B2_2)
+ v(XDUT.PW2A1_2) v(XDUT.PW2A2_2) v(XDUT.PW2B1_2) v(XDUT.PW2B2_2)

* OFF SERIES DEVICE
* Drain current of each finger of throw 2's series device, the kit's BSIM4 instance inside each
* sky130_fd_pr__nfet_01v8, named as the extraction numbers the fingers. The post sums them with
* each finger's orientation and fails unless these are exactly the fingers of the run's netlist,
* so a layout that renumbers them must update this list.
.save @m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x24.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x38.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.x48.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x57.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x89.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.x133.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x149.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x171.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.x183.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x209.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x223.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.x239.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x251.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x261.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.x276.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x294.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x316.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.x332.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x352.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x363.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.x413.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x451.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.x454.msky130_fd_pr__nfet_01v8[id]
.tran {tstep} {tstop} 0 {tstep}

.control
set filetype=ascii
run
write lowfreq.raw
.endc
.end
