v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=EN}
C {devices/iopin.sym} -500 -270 0 0 {name=p2 lab=GS}
C {devices/iopin.sym} -500 -240 0 0 {name=p3 lab=GT}
C {devices/iopin.sym} -500 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -500 -180 0 0 {name=p5 lab=VSS}
T {WEAK PULL-DOWN} -250 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -180 0 0 {name=MK1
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
C {devices/lab_pin.sym} -180 -240 0 1 {name=lk1 sig_type=std_logic lab=EN}
N -180 -150 -180 -120 {lab=K1}
C {devices/lab_pin.sym} -180 -120 0 1 {name=lk2 sig_type=std_logic lab=K1}
N -180 -180 -70 -180 {lab=VSS}
C {devices/lab_pin.sym} -70 -180 0 1 {name=lk3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 -180 0 0 {name=lk4 sig_type=std_logic lab=VDD}
T {0.42 / 15 um, always on:
holds an open or released
EN low, so the switch opens} 0 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 20 0 0 {name=MK2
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
N -180 -10 -180 -40 {lab=K1}
C {devices/lab_pin.sym} -180 -40 0 1 {name=lk5 sig_type=std_logic lab=K1}
N -180 50 -180 80 {lab=K2}
C {devices/lab_pin.sym} -180 80 0 1 {name=lk6 sig_type=std_logic lab=K2}
N -180 20 -70 20 {lab=VSS}
C {devices/lab_pin.sym} -70 20 0 1 {name=lk7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 20 0 0 {name=lk8 sig_type=std_logic lab=VDD}
T {eight in series, 120 um of
channel: 0.86 uA from EN
at ff_cold and 1.98 V;
five drew 1.37 uA} 0 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 220 0 0 {name=MK3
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
N -180 190 -180 160 {lab=K2}
C {devices/lab_pin.sym} -180 160 0 1 {name=lk9 sig_type=std_logic lab=K2}
N -180 250 -180 280 {lab=K3}
C {devices/lab_pin.sym} -180 280 0 1 {name=lk10 sig_type=std_logic lab=K3}
N -180 220 -70 220 {lab=VSS}
C {devices/lab_pin.sym} -70 220 0 1 {name=lk11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 220 0 0 {name=lk12 sig_type=std_logic lab=VDD}
T {15 um, not 20 um: the ss
model bin at 20 um does
not converge} 0 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 420 0 0 {name=MK4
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
N -180 390 -180 360 {lab=K3}
C {devices/lab_pin.sym} -180 360 0 1 {name=lk13 sig_type=std_logic lab=K3}
N -180 450 -180 480 {lab=K4}
C {devices/lab_pin.sym} -180 480 0 1 {name=lk14 sig_type=std_logic lab=K4}
N -180 420 -70 420 {lab=VSS}
C {devices/lab_pin.sym} -70 420 0 1 {name=lk15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 420 0 0 {name=lk16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 620 0 0 {name=MK5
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
N -180 590 -180 560 {lab=K4}
C {devices/lab_pin.sym} -180 560 0 1 {name=lk17 sig_type=std_logic lab=K4}
N -180 650 -180 680 {lab=K5}
C {devices/lab_pin.sym} -180 680 0 1 {name=lk18 sig_type=std_logic lab=K5}
N -180 620 -70 620 {lab=VSS}
C {devices/lab_pin.sym} -70 620 0 1 {name=lk19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 620 0 0 {name=lk20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 820 0 0 {name=MK6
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
N -180 790 -180 760 {lab=K5}
C {devices/lab_pin.sym} -180 760 0 1 {name=lk21 sig_type=std_logic lab=K5}
N -180 850 -180 880 {lab=K6}
C {devices/lab_pin.sym} -180 880 0 1 {name=lk22 sig_type=std_logic lab=K6}
N -180 820 -70 820 {lab=VSS}
C {devices/lab_pin.sym} -70 820 0 1 {name=lk23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 820 0 0 {name=lk24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1020 0 0 {name=MK7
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
N -180 990 -180 960 {lab=K6}
C {devices/lab_pin.sym} -180 960 0 1 {name=lk25 sig_type=std_logic lab=K6}
N -180 1050 -180 1080 {lab=K7}
C {devices/lab_pin.sym} -180 1080 0 1 {name=lk26 sig_type=std_logic lab=K7}
N -180 1020 -70 1020 {lab=VSS}
C {devices/lab_pin.sym} -70 1020 0 1 {name=lk27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 1020 0 0 {name=lk28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1220 0 0 {name=MK8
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
N -180 1190 -180 1160 {lab=K7}
C {devices/lab_pin.sym} -180 1160 0 1 {name=lk29 sig_type=std_logic lab=K7}
N -180 1250 -180 1280 {lab=VSS}
C {devices/lab_pin.sym} -180 1280 0 1 {name=lk30 sig_type=std_logic lab=VSS}
N -180 1220 -70 1220 {lab=VSS}
C {devices/lab_pin.sym} -70 1220 0 1 {name=lk31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 1220 0 0 {name=lk32 sig_type=std_logic lab=VDD}
T {gates at VDD:
no current from VDD} 0 1210 0 0 0.25 0.25 {}
T {GS PATH, IN PHASE} 350 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=MP1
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
N 420 -210 420 -240 {lab=VDD}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 420 -180 530 -180 {lab=VDD}
C {devices/lab_pin.sym} 530 -180 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -20 0 0 {name=MN1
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
N 420 10 420 40 {lab=VSS}
C {devices/lab_pin.sym} 420 40 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 420 -20 530 -20 {lab=VSS}
C {devices/lab_pin.sym} 530 -20 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 420 -150 420 -100 {lab=ENB}
N 420 -100 420 -50 {lab=ENB}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l17 sig_type=std_logic lab=ENB}
N 380 -180 340 -180 {lab=EN}
N 340 -180 340 -100 {lab=EN}
N 340 -100 340 -20 {lab=EN}
N 340 -20 380 -20 {lab=EN}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l18 sig_type=std_logic lab=EN}
T {0.84 um, twice MN1} 600 -190 0 0 0.25 0.25 {}
T {0.42 um: minimum width} 600 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -180 0 0 {name=MP2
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
N 970 -210 970 -240 {lab=VDD}
C {devices/lab_pin.sym} 970 -240 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 970 -180 1080 -180 {lab=VDD}
C {devices/lab_pin.sym} 1080 -180 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 -20 0 0 {name=MN2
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
N 970 10 970 40 {lab=VSS}
C {devices/lab_pin.sym} 970 40 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 970 -20 1080 -20 {lab=VSS}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 970 -150 970 -100 {lab=GS}
N 970 -100 970 -50 {lab=GS}
C {devices/lab_pin.sym} 970 -100 0 1 {name=l23 sig_type=std_logic lab=GS}
N 930 -180 890 -180 {lab=ENB}
N 890 -180 890 -100 {lab=ENB}
N 890 -100 890 -20 {lab=ENB}
N 890 -20 930 -20 {lab=ENB}
C {devices/lab_pin.sym} 890 -100 0 0 {name=l24 sig_type=std_logic lab=ENB}
T {2 um, twice MN2} 1150 -190 0 0 0.25 0.25 {}
T {1 um: output resistance
small against the 37.5 kohm
gate resistors} 1150 -30 0 0 0.25 0.25 {}
T {GT PATH, INVERTED} 350 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MP3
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
N 420 210 420 180 {lab=VDD}
C {devices/lab_pin.sym} 420 180 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 420 240 530 240 {lab=VDD}
C {devices/lab_pin.sym} 530 240 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN3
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
N 420 430 420 460 {lab=VSS}
C {devices/lab_pin.sym} 420 460 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 420 400 530 400 {lab=VSS}
C {devices/lab_pin.sym} 530 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 420 270 420 320 {lab=X3}
N 420 320 420 370 {lab=X3}
C {devices/lab_pin.sym} 420 320 0 1 {name=l29 sig_type=std_logic lab=X3}
N 380 240 340 240 {lab=ENB}
N 340 240 340 320 {lab=ENB}
N 340 320 340 400 {lab=ENB}
N 340 400 380 400 {lab=ENB}
C {devices/lab_pin.sym} 340 320 0 0 {name=l30 sig_type=std_logic lab=ENB}
T {0.84 um, twice MN3} 600 230 0 0 0.25 0.25 {}
T {0.42 um: minimum width} 600 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 240 0 0 {name=MP4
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
N 970 210 970 180 {lab=VDD}
C {devices/lab_pin.sym} 970 180 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 970 240 1080 240 {lab=VDD}
C {devices/lab_pin.sym} 1080 240 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 400 0 0 {name=MN4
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
N 970 430 970 460 {lab=VSS}
C {devices/lab_pin.sym} 970 460 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 970 400 1080 400 {lab=VSS}
C {devices/lab_pin.sym} 1080 400 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 970 270 970 320 {lab=GT}
N 970 320 970 370 {lab=GT}
C {devices/lab_pin.sym} 970 320 0 1 {name=l35 sig_type=std_logic lab=GT}
N 930 240 890 240 {lab=X3}
N 890 240 890 320 {lab=X3}
N 890 320 890 400 {lab=X3}
N 890 400 930 400 {lab=X3}
C {devices/lab_pin.sym} 890 320 0 0 {name=l36 sig_type=std_logic lab=X3}
T {2 um, twice MN4} 1150 230 0 0 0.25 0.25 {}
T {1 um: output resistance
small against the 28 kohm
gate resistors} 1150 390 0 0 0.25 0.25 {}
