v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -500 -270 0 0 {name=p2 lab=SEL}
C {devices/iopin.sym} -500 -240 0 0 {name=p3 lab=GS1}
C {devices/iopin.sym} -500 -210 0 0 {name=p4 lab=GT1}
C {devices/iopin.sym} -500 -180 0 0 {name=p5 lab=GS2}
C {devices/iopin.sym} -500 -150 0 0 {name=p6 lab=GT2}
C {devices/iopin.sym} -500 -120 0 0 {name=p7 lab=GTT}
C {devices/iopin.sym} -500 -90 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -500 -60 0 0 {name=p9 lab=VSS}
T {EN PULL-DOWN} -250 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -180 0 0 {name=MKE1
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -180 -210 -180 -240 {lab=EN}
C {devices/lab_pin.sym} -180 -240 0 1 {name=l1 sig_type=std_logic lab=EN}
N -180 -150 -180 -120 {lab=KE1}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l2 sig_type=std_logic lab=KE1}
N -180 -180 -70 -180 {lab=VSS}
C {devices/lab_pin.sym} -70 -180 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 -180 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {0.42 / 15 um, always on:
holds an open or released
EN low, so both throws open} 0 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 20 0 0 {name=MKE2
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -180 -10 -180 -40 {lab=KE1}
C {devices/lab_pin.sym} -180 -40 0 1 {name=l5 sig_type=std_logic lab=KE1}
N -180 50 -180 80 {lab=KE2}
C {devices/lab_pin.sym} -180 80 0 1 {name=l6 sig_type=std_logic lab=KE2}
N -180 20 -70 20 {lab=VSS}
C {devices/lab_pin.sym} -70 20 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 20 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {eight in series, 120 um of
channel: 0.86 uA from EN
at ff_cold and 1.98 V} 0 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 220 0 0 {name=MKE3
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -180 190 -180 160 {lab=KE2}
C {devices/lab_pin.sym} -180 160 0 1 {name=l9 sig_type=std_logic lab=KE2}
N -180 250 -180 280 {lab=KE3}
C {devices/lab_pin.sym} -180 280 0 1 {name=l10 sig_type=std_logic lab=KE3}
N -180 220 -70 220 {lab=VSS}
C {devices/lab_pin.sym} -70 220 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 220 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {15 um, not 20 um: the ss
model bin at 20 um does
not converge} 0 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 420 0 0 {name=MKE4
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -180 390 -180 360 {lab=KE3}
C {devices/lab_pin.sym} -180 360 0 1 {name=l13 sig_type=std_logic lab=KE3}
N -180 450 -180 480 {lab=KE4}
C {devices/lab_pin.sym} -180 480 0 1 {name=l14 sig_type=std_logic lab=KE4}
N -180 420 -70 420 {lab=VSS}
C {devices/lab_pin.sym} -70 420 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 420 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {five in series drew
1.37 uA at ff_cold} 0 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 620 0 0 {name=MKE5
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -180 590 -180 560 {lab=KE4}
C {devices/lab_pin.sym} -180 560 0 1 {name=l17 sig_type=std_logic lab=KE4}
N -180 650 -180 680 {lab=KE5}
C {devices/lab_pin.sym} -180 680 0 1 {name=l18 sig_type=std_logic lab=KE5}
N -180 620 -70 620 {lab=VSS}
C {devices/lab_pin.sym} -70 620 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 620 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {chain device, as MKE1} 0 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 820 0 0 {name=MKE6
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -180 790 -180 760 {lab=KE5}
C {devices/lab_pin.sym} -180 760 0 1 {name=l21 sig_type=std_logic lab=KE5}
N -180 850 -180 880 {lab=KE6}
C {devices/lab_pin.sym} -180 880 0 1 {name=l22 sig_type=std_logic lab=KE6}
N -180 820 -70 820 {lab=VSS}
C {devices/lab_pin.sym} -70 820 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 820 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {chain device, as MKE1} 0 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1020 0 0 {name=MKE7
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -180 990 -180 960 {lab=KE6}
C {devices/lab_pin.sym} -180 960 0 1 {name=l25 sig_type=std_logic lab=KE6}
N -180 1050 -180 1080 {lab=KE7}
C {devices/lab_pin.sym} -180 1080 0 1 {name=l26 sig_type=std_logic lab=KE7}
N -180 1020 -70 1020 {lab=VSS}
C {devices/lab_pin.sym} -70 1020 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 1020 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {chain device, as MKE1} 0 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1220 0 0 {name=MKE8
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -180 1190 -180 1160 {lab=KE7}
C {devices/lab_pin.sym} -180 1160 0 1 {name=l29 sig_type=std_logic lab=KE7}
N -180 1250 -180 1280 {lab=VSS}
C {devices/lab_pin.sym} -180 1280 0 1 {name=l30 sig_type=std_logic lab=VSS}
N -180 1220 -70 1220 {lab=VSS}
C {devices/lab_pin.sym} -70 1220 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 1220 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {gates at VDD:
no current from VDD} 0 1210 0 0 0.25 0.25 {}
T {SEL PULL-DOWN} 550 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MKS1
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 620 -210 620 -240 {lab=SEL}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l33 sig_type=std_logic lab=SEL}
N 620 -150 620 -120 {lab=KS1}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l34 sig_type=std_logic lab=KS1}
N 620 -180 730 -180 {lab=VSS}
C {devices/lab_pin.sym} 730 -180 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {0.42 / 15 um, always on:
holds an open or released
SEL low, so throw 1 is
selected} 800 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=MKS2
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 620 -10 620 -40 {lab=KS1}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l37 sig_type=std_logic lab=KS1}
N 620 50 620 80 {lab=KS2}
C {devices/lab_pin.sym} 620 80 0 1 {name=l38 sig_type=std_logic lab=KS2}
N 620 20 730 20 {lab=VSS}
C {devices/lab_pin.sym} 730 20 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 20 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {eight in series, as on EN:
under 1 uA from SEL at
every corner} 800 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MKS3
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 620 190 620 160 {lab=KS2}
C {devices/lab_pin.sym} 620 160 0 1 {name=l41 sig_type=std_logic lab=KS2}
N 620 250 620 280 {lab=KS3}
C {devices/lab_pin.sym} 620 280 0 1 {name=l42 sig_type=std_logic lab=KS3}
N 620 220 730 220 {lab=VSS}
C {devices/lab_pin.sym} 730 220 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 220 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {15 um, not 20 um: the ss
model bin at 20 um does
not converge} 800 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MKS4
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 620 390 620 360 {lab=KS3}
C {devices/lab_pin.sym} 620 360 0 1 {name=l45 sig_type=std_logic lab=KS3}
N 620 450 620 480 {lab=KS4}
C {devices/lab_pin.sym} 620 480 0 1 {name=l46 sig_type=std_logic lab=KS4}
N 620 420 730 420 {lab=VSS}
C {devices/lab_pin.sym} 730 420 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 420 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {chain device, as MKS1} 800 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=MKS5
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 620 590 620 560 {lab=KS4}
C {devices/lab_pin.sym} 620 560 0 1 {name=l49 sig_type=std_logic lab=KS4}
N 620 650 620 680 {lab=KS5}
C {devices/lab_pin.sym} 620 680 0 1 {name=l50 sig_type=std_logic lab=KS5}
N 620 620 730 620 {lab=VSS}
C {devices/lab_pin.sym} 730 620 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 620 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {chain device, as MKS1} 800 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 820 0 0 {name=MKS6
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 620 790 620 760 {lab=KS5}
C {devices/lab_pin.sym} 620 760 0 1 {name=l53 sig_type=std_logic lab=KS5}
N 620 850 620 880 {lab=KS6}
C {devices/lab_pin.sym} 620 880 0 1 {name=l54 sig_type=std_logic lab=KS6}
N 620 820 730 820 {lab=VSS}
C {devices/lab_pin.sym} 730 820 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 820 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {chain device, as MKS1} 800 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1020 0 0 {name=MKS7
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 620 990 620 960 {lab=KS6}
C {devices/lab_pin.sym} 620 960 0 1 {name=l57 sig_type=std_logic lab=KS6}
N 620 1050 620 1080 {lab=KS7}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l58 sig_type=std_logic lab=KS7}
N 620 1020 730 1020 {lab=VSS}
C {devices/lab_pin.sym} 730 1020 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1020 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {chain device, as MKS1} 800 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1220 0 0 {name=MKS8
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 620 1190 620 1160 {lab=KS7}
C {devices/lab_pin.sym} 620 1160 0 1 {name=l61 sig_type=std_logic lab=KS7}
N 620 1250 620 1280 {lab=VSS}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 620 1220 730 1220 {lab=VSS}
C {devices/lab_pin.sym} 730 1220 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1220 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {gates at VDD:
no current from VDD} 800 1210 0 0 0.25 0.25 {}
T {SEL INVERTER} 1350 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -180 0 0 {name=MP1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1420 -210 1420 -240 {lab=VDD}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l65 sig_type=std_logic lab=VDD}
N 1420 -150 1420 -120 {lab=SELB}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l66 sig_type=std_logic lab=SELB}
N 1420 -180 1530 -180 {lab=VDD}
C {devices/lab_pin.sym} 1530 -180 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l68 sig_type=std_logic lab=SEL}
T {0.84 um, twice MN1} 1600 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 20 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1420 -10 1420 -40 {lab=SELB}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l69 sig_type=std_logic lab=SELB}
N 1420 50 1420 80 {lab=VSS}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 1420 20 1530 20 {lab=VSS}
C {devices/lab_pin.sym} 1530 20 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l72 sig_type=std_logic lab=SEL}
T {0.42 um: minimum width} 1600 10 0 0 0.25 0.25 {}
T {TERMINATION DRIVE} 1350 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MPTA
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1420 270 1420 240 {lab=VDD}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l73 sig_type=std_logic lab=VDD}
N 1420 330 1420 360 {lab=TERMB}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l74 sig_type=std_logic lab=TERMB}
N 1420 300 1530 300 {lab=VDD}
C {devices/lab_pin.sym} 1530 300 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l76 sig_type=std_logic lab=DRIVE1B}
T {0.84 um, as the
inverters' PMOS} 1600 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPTB
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1420 470 1420 440 {lab=VDD}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l77 sig_type=std_logic lab=VDD}
N 1420 530 1420 560 {lab=TERMB}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l78 sig_type=std_logic lab=TERMB}
N 1420 500 1530 500 {lab=VDD}
C {devices/lab_pin.sym} 1530 500 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l80 sig_type=std_logic lab=DRIVE2B}
T {0.84 um, as MPTA} 1600 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MNTA
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1420 670 1420 640 {lab=TERMB}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l81 sig_type=std_logic lab=TERMB}
N 1420 730 1420 760 {lab=TERMS}
C {devices/lab_pin.sym} 1420 760 0 1 {name=l82 sig_type=std_logic lab=TERMS}
N 1420 700 1530 700 {lab=VSS}
C {devices/lab_pin.sym} 1530 700 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l84 sig_type=std_logic lab=DRIVE1B}
T {0.84 um: two in series
pull down as one 0.42 um} 1600 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MNTB
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1420 870 1420 840 {lab=TERMS}
C {devices/lab_pin.sym} 1420 840 0 1 {name=l85 sig_type=std_logic lab=TERMS}
N 1420 930 1420 960 {lab=VSS}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 1420 900 1530 900 {lab=VSS}
C {devices/lab_pin.sym} 1530 900 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l88 sig_type=std_logic lab=DRIVE2B}
T {0.84 um, as MNTA} 1600 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MPTT
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1420 1070 1420 1040 {lab=VDD}
C {devices/lab_pin.sym} 1420 1040 0 1 {name=l89 sig_type=std_logic lab=VDD}
N 1420 1130 1420 1160 {lab=GTT}
C {devices/lab_pin.sym} 1420 1160 0 1 {name=l90 sig_type=std_logic lab=GTT}
N 1420 1100 1530 1100 {lab=VDD}
C {devices/lab_pin.sym} 1530 1100 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l92 sig_type=std_logic lab=TERMB}
T {2 um, twice MNTT} 1600 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MNTT
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1420 1270 1420 1240 {lab=GTT}
C {devices/lab_pin.sym} 1420 1240 0 1 {name=l93 sig_type=std_logic lab=GTT}
N 1420 1330 1420 1360 {lab=VSS}
C {devices/lab_pin.sym} 1420 1360 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 1420 1300 1530 1300 {lab=VSS}
C {devices/lab_pin.sym} 1530 1300 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l96 sig_type=std_logic lab=TERMB}
T {1 um: output resistance
small against the
termination gate resistors} 1600 1290 0 0 0.25 0.25 {}
T {THROW 1 COMMAND, GATED BY OPEN2} 2150 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -180 0 0 {name=MPA1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 2220 -210 2220 -240 {lab=VDD}
C {devices/lab_pin.sym} 2220 -240 0 1 {name=l97 sig_type=std_logic lab=VDD}
N 2220 -150 2220 -120 {lab=DRIVE1B}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l98 sig_type=std_logic lab=DRIVE1B}
N 2220 -180 2330 -180 {lab=VDD}
C {devices/lab_pin.sym} 2330 -180 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=l100 sig_type=std_logic lab=EN}
T {0.84 um, as the
inverters' PMOS} 2400 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 20 0 0 {name=MPB1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 2220 -10 2220 -40 {lab=VDD}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 2220 50 2220 80 {lab=DRIVE1B}
C {devices/lab_pin.sym} 2220 80 0 1 {name=l102 sig_type=std_logic lab=DRIVE1B}
N 2220 20 2330 20 {lab=VDD}
C {devices/lab_pin.sym} 2330 20 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 20 0 0 {name=l104 sig_type=std_logic lab=SELB}
T {0.84 um, as MPA1} 2400 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 220 0 0 {name=MPC1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 2220 190 2220 160 {lab=VDD}
C {devices/lab_pin.sym} 2220 160 0 1 {name=l105 sig_type=std_logic lab=VDD}
N 2220 250 2220 280 {lab=DRIVE1B}
C {devices/lab_pin.sym} 2220 280 0 1 {name=l106 sig_type=std_logic lab=DRIVE1B}
N 2220 220 2330 220 {lab=VDD}
C {devices/lab_pin.sym} 2330 220 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 220 0 0 {name=l108 sig_type=std_logic lab=OPEN2}
T {0.84 um, as MPA1} 2400 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 420 0 0 {name=MNA1
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 2220 390 2220 360 {lab=DRIVE1B}
C {devices/lab_pin.sym} 2220 360 0 1 {name=l109 sig_type=std_logic lab=DRIVE1B}
N 2220 450 2220 480 {lab=STACK1A}
C {devices/lab_pin.sym} 2220 480 0 1 {name=l110 sig_type=std_logic lab=STACK1A}
N 2220 420 2330 420 {lab=VSS}
C {devices/lab_pin.sym} 2330 420 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 420 0 0 {name=l112 sig_type=std_logic lab=EN}
T {1.26 um: three in series
pull down as one 0.42 um} 2400 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 620 0 0 {name=MNB1
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 2220 590 2220 560 {lab=STACK1A}
C {devices/lab_pin.sym} 2220 560 0 1 {name=l113 sig_type=std_logic lab=STACK1A}
N 2220 650 2220 680 {lab=STACK1B}
C {devices/lab_pin.sym} 2220 680 0 1 {name=l114 sig_type=std_logic lab=STACK1B}
N 2220 620 2330 620 {lab=VSS}
C {devices/lab_pin.sym} 2330 620 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l116 sig_type=std_logic lab=SELB}
T {1.26 um, as MNA1} 2400 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 820 0 0 {name=MNC1
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 2220 790 2220 760 {lab=STACK1B}
C {devices/lab_pin.sym} 2220 760 0 1 {name=l117 sig_type=std_logic lab=STACK1B}
N 2220 850 2220 880 {lab=VSS}
C {devices/lab_pin.sym} 2220 880 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 2220 820 2330 820 {lab=VSS}
C {devices/lab_pin.sym} 2330 820 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 820 0 0 {name=l120 sig_type=std_logic lab=OPEN2}
T {1.26 um, as MNA1} 2400 810 0 0 0.25 0.25 {}
T {GS1 IN PHASE, GT1 INVERTED} 2950 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -180 0 0 {name=MPS1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 3020 -210 3020 -240 {lab=VDD}
C {devices/lab_pin.sym} 3020 -240 0 1 {name=l121 sig_type=std_logic lab=VDD}
N 3020 -150 3020 -120 {lab=GS1}
C {devices/lab_pin.sym} 3020 -120 0 1 {name=l122 sig_type=std_logic lab=GS1}
N 3020 -180 3130 -180 {lab=VDD}
C {devices/lab_pin.sym} 3130 -180 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 -180 0 0 {name=l124 sig_type=std_logic lab=DRIVE1B}
T {2 um, twice MNS1} 3200 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 20 0 0 {name=MNS1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 3020 -10 3020 -40 {lab=GS1}
C {devices/lab_pin.sym} 3020 -40 0 1 {name=l125 sig_type=std_logic lab=GS1}
N 3020 50 3020 80 {lab=VSS}
C {devices/lab_pin.sym} 3020 80 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 3020 20 3130 20 {lab=VSS}
C {devices/lab_pin.sym} 3130 20 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 20 0 0 {name=l128 sig_type=std_logic lab=DRIVE1B}
T {1 um: output resistance
small against the
series gate resistor} 3200 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 220 0 0 {name=MPD1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 3020 190 3020 160 {lab=VDD}
C {devices/lab_pin.sym} 3020 160 0 1 {name=l129 sig_type=std_logic lab=VDD}
N 3020 250 3020 280 {lab=DRIVE1}
C {devices/lab_pin.sym} 3020 280 0 1 {name=l130 sig_type=std_logic lab=DRIVE1}
N 3020 220 3130 220 {lab=VDD}
C {devices/lab_pin.sym} 3130 220 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 220 0 0 {name=l132 sig_type=std_logic lab=DRIVE1B}
T {0.84 um, twice MND1} 3200 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 420 0 0 {name=MND1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 3020 390 3020 360 {lab=DRIVE1}
C {devices/lab_pin.sym} 3020 360 0 1 {name=l133 sig_type=std_logic lab=DRIVE1}
N 3020 450 3020 480 {lab=VSS}
C {devices/lab_pin.sym} 3020 480 0 1 {name=l134 sig_type=std_logic lab=VSS}
N 3020 420 3130 420 {lab=VSS}
C {devices/lab_pin.sym} 3130 420 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 420 0 0 {name=l136 sig_type=std_logic lab=DRIVE1B}
T {0.42 um: minimum width} 3200 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 620 0 0 {name=MPT1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 3020 590 3020 560 {lab=VDD}
C {devices/lab_pin.sym} 3020 560 0 1 {name=l137 sig_type=std_logic lab=VDD}
N 3020 650 3020 680 {lab=GT1}
C {devices/lab_pin.sym} 3020 680 0 1 {name=l138 sig_type=std_logic lab=GT1}
N 3020 620 3130 620 {lab=VDD}
C {devices/lab_pin.sym} 3130 620 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 620 0 0 {name=l140 sig_type=std_logic lab=DRIVE1}
T {2 um, twice MNT1} 3200 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 820 0 0 {name=MNT1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 3020 790 3020 760 {lab=GT1}
C {devices/lab_pin.sym} 3020 760 0 1 {name=l141 sig_type=std_logic lab=GT1}
N 3020 850 3020 880 {lab=VSS}
C {devices/lab_pin.sym} 3020 880 0 1 {name=l142 sig_type=std_logic lab=VSS}
N 3020 820 3130 820 {lab=VSS}
C {devices/lab_pin.sym} 3130 820 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 820 0 0 {name=l144 sig_type=std_logic lab=DRIVE1}
T {1 um: output resistance
small against the
shunt gate resistors} 3200 810 0 0 0.25 0.25 {}
T {THROW 1 REPLICA AND OPEN FLAG} 3750 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -180 0 0 {name=RR1
L=366.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 3800 -210 3800 -240 {lab=REPLICA1}
C {devices/lab_pin.sym} 3800 -240 0 1 {name=l145 sig_type=std_logic lab=REPLICA1}
N 3800 -150 3800 -120 {lab=GS1}
C {devices/lab_pin.sym} 3800 -120 0 1 {name=l146 sig_type=std_logic lab=GS1}
C {devices/lab_pin.sym} 3780 -180 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {366.4 um, ten times RG1
of mt_series: 367 kohm.
With MR1, R x C is 1.6
times the series gate's} 3980 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 20 0 0 {name=MR1
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 3820 -10 3820 -40 {lab=VSS}
C {devices/lab_pin.sym} 3820 -40 0 1 {name=l148 sig_type=std_logic lab=VSS}
N 3820 50 3820 80 {lab=VSS}
C {devices/lab_pin.sym} 3820 80 0 1 {name=l149 sig_type=std_logic lab=VSS}
N 3820 20 3930 20 {lab=VSS}
C {devices/lab_pin.sym} 3930 20 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3780 20 0 0 {name=l151 sig_type=std_logic lab=REPLICA1}
T {20 um, 4 x 5 um: a sixth
of the series device, with
the same finger width} 4000 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 220 0 0 {name=MPE1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 3820 190 3820 160 {lab=VDD}
C {devices/lab_pin.sym} 3820 160 0 1 {name=l152 sig_type=std_logic lab=VDD}
N 3820 250 3820 280 {lab=OPEN1}
C {devices/lab_pin.sym} 3820 280 0 1 {name=l153 sig_type=std_logic lab=OPEN1}
N 3820 220 3930 220 {lab=VDD}
C {devices/lab_pin.sym} 3930 220 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3780 220 0 0 {name=l155 sig_type=std_logic lab=REPLICA1}
T {0.84 um, no weaker: a
0.42 / 1 um PMOS raised
the flag late at ss_cold} 4000 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 420 0 0 {name=MNE1
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 3820 390 3820 360 {lab=OPEN1}
C {devices/lab_pin.sym} 3820 360 0 1 {name=l156 sig_type=std_logic lab=OPEN1}
N 3820 450 3820 480 {lab=VSS}
C {devices/lab_pin.sym} 3820 480 0 1 {name=l157 sig_type=std_logic lab=VSS}
N 3820 420 3930 420 {lab=VSS}
C {devices/lab_pin.sym} 3930 420 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3780 420 0 0 {name=l159 sig_type=std_logic lab=REPLICA1}
T {4 um, against 0.84 um:
trips low, at 0.66 to
0.73 V over the corners} 4000 410 0 0 0.25 0.25 {}
T {THROW 2 COMMAND, GATED BY OPEN1} 4550 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -180 0 0 {name=MPA2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 4620 -210 4620 -240 {lab=VDD}
C {devices/lab_pin.sym} 4620 -240 0 1 {name=l160 sig_type=std_logic lab=VDD}
N 4620 -150 4620 -120 {lab=DRIVE2B}
C {devices/lab_pin.sym} 4620 -120 0 1 {name=l161 sig_type=std_logic lab=DRIVE2B}
N 4620 -180 4730 -180 {lab=VDD}
C {devices/lab_pin.sym} 4730 -180 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4580 -180 0 0 {name=l163 sig_type=std_logic lab=EN}
T {0.84 um, as the
inverters' PMOS} 4800 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 20 0 0 {name=MPB2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 4620 -10 4620 -40 {lab=VDD}
C {devices/lab_pin.sym} 4620 -40 0 1 {name=l164 sig_type=std_logic lab=VDD}
N 4620 50 4620 80 {lab=DRIVE2B}
C {devices/lab_pin.sym} 4620 80 0 1 {name=l165 sig_type=std_logic lab=DRIVE2B}
N 4620 20 4730 20 {lab=VDD}
C {devices/lab_pin.sym} 4730 20 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4580 20 0 0 {name=l167 sig_type=std_logic lab=SEL}
T {0.84 um, as MPA2} 4800 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 220 0 0 {name=MPC2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 4620 190 4620 160 {lab=VDD}
C {devices/lab_pin.sym} 4620 160 0 1 {name=l168 sig_type=std_logic lab=VDD}
N 4620 250 4620 280 {lab=DRIVE2B}
C {devices/lab_pin.sym} 4620 280 0 1 {name=l169 sig_type=std_logic lab=DRIVE2B}
N 4620 220 4730 220 {lab=VDD}
C {devices/lab_pin.sym} 4730 220 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4580 220 0 0 {name=l171 sig_type=std_logic lab=OPEN1}
T {0.84 um, as MPA2} 4800 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 420 0 0 {name=MNA2
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 4620 390 4620 360 {lab=DRIVE2B}
C {devices/lab_pin.sym} 4620 360 0 1 {name=l172 sig_type=std_logic lab=DRIVE2B}
N 4620 450 4620 480 {lab=STACK2A}
C {devices/lab_pin.sym} 4620 480 0 1 {name=l173 sig_type=std_logic lab=STACK2A}
N 4620 420 4730 420 {lab=VSS}
C {devices/lab_pin.sym} 4730 420 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4580 420 0 0 {name=l175 sig_type=std_logic lab=EN}
T {1.26 um: three in series
pull down as one 0.42 um} 4800 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 620 0 0 {name=MNB2
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 4620 590 4620 560 {lab=STACK2A}
C {devices/lab_pin.sym} 4620 560 0 1 {name=l176 sig_type=std_logic lab=STACK2A}
N 4620 650 4620 680 {lab=STACK2B}
C {devices/lab_pin.sym} 4620 680 0 1 {name=l177 sig_type=std_logic lab=STACK2B}
N 4620 620 4730 620 {lab=VSS}
C {devices/lab_pin.sym} 4730 620 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4580 620 0 0 {name=l179 sig_type=std_logic lab=SEL}
T {1.26 um, as MNA2} 4800 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 820 0 0 {name=MNC2
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 4620 790 4620 760 {lab=STACK2B}
C {devices/lab_pin.sym} 4620 760 0 1 {name=l180 sig_type=std_logic lab=STACK2B}
N 4620 850 4620 880 {lab=VSS}
C {devices/lab_pin.sym} 4620 880 0 1 {name=l181 sig_type=std_logic lab=VSS}
N 4620 820 4730 820 {lab=VSS}
C {devices/lab_pin.sym} 4730 820 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4580 820 0 0 {name=l183 sig_type=std_logic lab=OPEN1}
T {1.26 um, as MNA2} 4800 810 0 0 0.25 0.25 {}
T {GS2 IN PHASE, GT2 INVERTED} 5350 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -180 0 0 {name=MPS2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 5420 -210 5420 -240 {lab=VDD}
C {devices/lab_pin.sym} 5420 -240 0 1 {name=l184 sig_type=std_logic lab=VDD}
N 5420 -150 5420 -120 {lab=GS2}
C {devices/lab_pin.sym} 5420 -120 0 1 {name=l185 sig_type=std_logic lab=GS2}
N 5420 -180 5530 -180 {lab=VDD}
C {devices/lab_pin.sym} 5530 -180 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5380 -180 0 0 {name=l187 sig_type=std_logic lab=DRIVE2B}
T {2 um, twice MNS2} 5600 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 20 0 0 {name=MNS2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 5420 -10 5420 -40 {lab=GS2}
C {devices/lab_pin.sym} 5420 -40 0 1 {name=l188 sig_type=std_logic lab=GS2}
N 5420 50 5420 80 {lab=VSS}
C {devices/lab_pin.sym} 5420 80 0 1 {name=l189 sig_type=std_logic lab=VSS}
N 5420 20 5530 20 {lab=VSS}
C {devices/lab_pin.sym} 5530 20 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5380 20 0 0 {name=l191 sig_type=std_logic lab=DRIVE2B}
T {1 um: output resistance
small against the
series gate resistor} 5600 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 220 0 0 {name=MPD2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 5420 190 5420 160 {lab=VDD}
C {devices/lab_pin.sym} 5420 160 0 1 {name=l192 sig_type=std_logic lab=VDD}
N 5420 250 5420 280 {lab=DRIVE2}
C {devices/lab_pin.sym} 5420 280 0 1 {name=l193 sig_type=std_logic lab=DRIVE2}
N 5420 220 5530 220 {lab=VDD}
C {devices/lab_pin.sym} 5530 220 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5380 220 0 0 {name=l195 sig_type=std_logic lab=DRIVE2B}
T {0.84 um, twice MND2} 5600 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 420 0 0 {name=MND2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 5420 390 5420 360 {lab=DRIVE2}
C {devices/lab_pin.sym} 5420 360 0 1 {name=l196 sig_type=std_logic lab=DRIVE2}
N 5420 450 5420 480 {lab=VSS}
C {devices/lab_pin.sym} 5420 480 0 1 {name=l197 sig_type=std_logic lab=VSS}
N 5420 420 5530 420 {lab=VSS}
C {devices/lab_pin.sym} 5530 420 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5380 420 0 0 {name=l199 sig_type=std_logic lab=DRIVE2B}
T {0.42 um: minimum width} 5600 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 620 0 0 {name=MPT2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 5420 590 5420 560 {lab=VDD}
C {devices/lab_pin.sym} 5420 560 0 1 {name=l200 sig_type=std_logic lab=VDD}
N 5420 650 5420 680 {lab=GT2}
C {devices/lab_pin.sym} 5420 680 0 1 {name=l201 sig_type=std_logic lab=GT2}
N 5420 620 5530 620 {lab=VDD}
C {devices/lab_pin.sym} 5530 620 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5380 620 0 0 {name=l203 sig_type=std_logic lab=DRIVE2}
T {2 um, twice MNT2} 5600 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 820 0 0 {name=MNT2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 5420 790 5420 760 {lab=GT2}
C {devices/lab_pin.sym} 5420 760 0 1 {name=l204 sig_type=std_logic lab=GT2}
N 5420 850 5420 880 {lab=VSS}
C {devices/lab_pin.sym} 5420 880 0 1 {name=l205 sig_type=std_logic lab=VSS}
N 5420 820 5530 820 {lab=VSS}
C {devices/lab_pin.sym} 5530 820 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5380 820 0 0 {name=l207 sig_type=std_logic lab=DRIVE2}
T {1 um: output resistance
small against the
shunt gate resistors} 5600 810 0 0 0.25 0.25 {}
T {THROW 2 REPLICA AND OPEN FLAG} 6150 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6200 -180 0 0 {name=RR2
L=366.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 6200 -210 6200 -240 {lab=REPLICA2}
C {devices/lab_pin.sym} 6200 -240 0 1 {name=l208 sig_type=std_logic lab=REPLICA2}
N 6200 -150 6200 -120 {lab=GS2}
C {devices/lab_pin.sym} 6200 -120 0 1 {name=l209 sig_type=std_logic lab=GS2}
C {devices/lab_pin.sym} 6180 -180 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {366.4 um, ten times RG1
of mt_series: 367 kohm.
With MR2, R x C is 1.6
times the series gate's} 6380 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 20 0 0 {name=MR2
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 6220 -10 6220 -40 {lab=VSS}
C {devices/lab_pin.sym} 6220 -40 0 1 {name=l211 sig_type=std_logic lab=VSS}
N 6220 50 6220 80 {lab=VSS}
C {devices/lab_pin.sym} 6220 80 0 1 {name=l212 sig_type=std_logic lab=VSS}
N 6220 20 6330 20 {lab=VSS}
C {devices/lab_pin.sym} 6330 20 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6180 20 0 0 {name=l214 sig_type=std_logic lab=REPLICA2}
T {20 um, 4 x 5 um: a sixth
of the series device, with
the same finger width} 6400 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 220 0 0 {name=MPE2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 6220 190 6220 160 {lab=VDD}
C {devices/lab_pin.sym} 6220 160 0 1 {name=l215 sig_type=std_logic lab=VDD}
N 6220 250 6220 280 {lab=OPEN2}
C {devices/lab_pin.sym} 6220 280 0 1 {name=l216 sig_type=std_logic lab=OPEN2}
N 6220 220 6330 220 {lab=VDD}
C {devices/lab_pin.sym} 6330 220 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6180 220 0 0 {name=l218 sig_type=std_logic lab=REPLICA2}
T {0.84 um, no weaker: a
0.42 / 1 um PMOS raised
the flag late at ss_cold} 6400 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 420 0 0 {name=MNE2
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 6220 390 6220 360 {lab=OPEN2}
C {devices/lab_pin.sym} 6220 360 0 1 {name=l219 sig_type=std_logic lab=OPEN2}
N 6220 450 6220 480 {lab=VSS}
C {devices/lab_pin.sym} 6220 480 0 1 {name=l220 sig_type=std_logic lab=VSS}
N 6220 420 6330 420 {lab=VSS}
C {devices/lab_pin.sym} 6330 420 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6180 420 0 0 {name=l222 sig_type=std_logic lab=REPLICA2}
T {4 um, against 0.84 um:
trips low, at 0.66 to
0.73 V over the corners} 6400 410 0 0 0.25 0.25 {}
T {A throw closes only once the other throw's replica gate has fallen below the flag's
threshold. The replica is the series gate network scaled down, so it tracks that gate
over process, supply and temperature.} -250 1500 0 0 0.3 0.3 {}
