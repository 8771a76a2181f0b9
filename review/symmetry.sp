mikro_throw nfet_01v8 drain current about vds = 0
.param vdd=1.8

* DEVICES
* One W=5 L=0.15 finger, nf=1, for each drive amplitude, with the diffusion sizes that the xschem
* leaves give. The gate is at vdd and the source and body at 0, so each finger is on, as in the
* switch's through path, and its drain swings either side of the source.
VG G 0 {vdd}
VD5 D5 0 sin(0 5m 1meg)
VD10 D10 0 sin(0 10m 1meg)
VD20 D20 0 sin(0 20m 1meg)
VD40 D40 0 sin(0 40m 1meg)
XM5 D5 G 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM10 D10 G 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM20 D20 G 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM40 D40 G 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* TIMING
* At 1 MHz the junction and gate charge carry under 1e-5 of the channel current, so the
* harmonics are those of the static characteristic. Two periods run in 1 ns steps, and the
* second is measured. The tolerances are far below the usual ones because the third harmonic
* at 5 mV is about 65 dB under the fundamental.
.options reltol=1e-9 abstol=1e-18 vntol=1e-12
.tran 1n 2u 0 1n

.control
set filetype=ascii
run
write symmetry.raw i(vd5) i(vd10) i(vd20) i(vd40)
.endc
.end
