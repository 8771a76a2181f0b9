mikro_throw input compression at 1 GHz, stepped power
.include ../spice/mikro_throw.spice
.include ../spice/mt_core.spice
.include ../spice/mt_inductor.spice
.param vdd=1.8

* POWER STEPS
* 1 dB a step from 0 to +24 dBm, 160 ns a step: over two p-well time constants to settle
.param pstart=0 pstep=1 dwell=160n
.param emf0={sqrt(8*50*1e-3*10**(pstart/10))}
.param ratio={10**(pstep/20)}
VAMP AMP 0 pwl(0 {emf0}
+ {1*dwell-20p} {emf0*ratio**0} {1*dwell} {emf0*ratio**1}   {2*dwell-20p} {emf0*ratio**1} {2*dwell} {emf0*ratio**2}
+ {3*dwell-20p} {emf0*ratio**2} {3*dwell} {emf0*ratio**3}   {4*dwell-20p} {emf0*ratio**3} {4*dwell} {emf0*ratio**4}
+ {5*dwell-20p} {emf0*ratio**4} {5*dwell} {emf0*ratio**5}   {6*dwell-20p} {emf0*ratio**5} {6*dwell} {emf0*ratio**6}
+ {7*dwell-20p} {emf0*ratio**6} {7*dwell} {emf0*ratio**7}   {8*dwell-20p} {emf0*ratio**7} {8*dwell} {emf0*ratio**8}
+ {9*dwell-20p} {emf0*ratio**8} {9*dwell} {emf0*ratio**9}   {10*dwell-20p} {emf0*ratio**9} {10*dwell} {emf0*ratio**10}
+ {11*dwell-20p} {emf0*ratio**10} {11*dwell} {emf0*ratio**11}   {12*dwell-20p} {emf0*ratio**11} {12*dwell} {emf0*ratio**12}
+ {13*dwell-20p} {emf0*ratio**12} {13*dwell} {emf0*ratio**13}   {14*dwell-20p} {emf0*ratio**13} {14*dwell} {emf0*ratio**14}
+ {15*dwell-20p} {emf0*ratio**14} {15*dwell} {emf0*ratio**15}   {16*dwell-20p} {emf0*ratio**15} {16*dwell} {emf0*ratio**16}
+ {17*dwell-20p} {emf0*ratio**16} {17*dwell} {emf0*ratio**17}   {18*dwell-20p} {emf0*ratio**17} {18*dwell} {emf0*ratio**18}
+ {19*dwell-20p} {emf0*ratio**18} {19*dwell} {emf0*ratio**19}   {20*dwell-20p} {emf0*ratio**19} {20*dwell} {emf0*ratio**20}
+ {21*dwell-20p} {emf0*ratio**20} {21*dwell} {emf0*ratio**21}   {22*dwell-20p} {emf0*ratio**21} {22*dwell} {emf0*ratio**22}
+ {23*dwell-20p} {emf0*ratio**22} {23*dwell} {emf0*ratio**23}   {24*dwell-20p} {emf0*ratio**23} {24*dwell} {emf0*ratio**24})

* SOURCE AND LOAD
BSRC SRC 0 v=v(AMP)*sin(2*pi*1e9*time)
RSRC SRC RF_IN 50
RLOAD RF_OUT 0 50
CLOAD RF_OUT 0 150f

VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k
XDUT RF_IN RF_OUT EN VDD 0 0 mikro_throw

.save v(RF_OUT)
.control
set filetype=ascii
tran 25p 4000n 0 25p
write compression.raw v(rf_out)
.endc
.end
