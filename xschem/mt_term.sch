v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -500 0 0 {name=p1 lab=RFI}
C {devices/ipin.sym} -500 -470 0 0 {name=p2 lab=GT}
C {devices/iopin.sym} -500 -440 0 0 {name=p3 lab=VPW}
C {devices/iopin.sym} -500 -410 0 0 {name=p4 lab=VDNW}
C {devices/iopin.sym} -500 -380 0 0 {name=p5 lab=VSST}
C {devices/iopin.sym} -500 -350 0 0 {name=p6 lab=PW1}
C {devices/iopin.sym} -500 -320 0 0 {name=p7 lab=PW2}
T {TERMINATION RESISTORS} -250 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -200 -360 0 0 {name=RT1
L=1.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l1 sig_type=std_logic lab=RFI}
C {devices/lab_pin.sym} -200 -390 0 0 {name=l2 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -220 -360 0 0 {name=l3 sig_type=std_logic lab=VDNW}
T {5.73 um, one of four in
parallel: 40 ohm, 14 mA
peak at +7 dBm} -250 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -360 0 0 {name=RT2
L=1.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l4 sig_type=std_logic lab=RFI}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l5 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l6 sig_type=std_logic lab=VDNW}
T {5.73 um, one of four in
parallel: 40 ohm, 14 mA
peak at +7 dBm} -50 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -360 0 0 {name=RT3
L=1.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l7 sig_type=std_logic lab=RFI}
C {devices/lab_pin.sym} 200 -390 0 0 {name=l8 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l9 sig_type=std_logic lab=VDNW}
T {5.73 um, one of four in
parallel: 40 ohm, 14 mA
peak at +7 dBm} 150 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 -360 0 0 {name=RT4
L=1.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l10 sig_type=std_logic lab=RFI}
C {devices/lab_pin.sym} 400 -390 0 0 {name=l11 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l12 sig_type=std_logic lab=VDNW}
T {5.73 um, one of four in
parallel: 40 ohm, 14 mA
peak at +7 dBm} 350 -300 0 0 0.25 0.25 {}
T {STACK} -250 -200 0 0 0.4 0.4 {}
T {res_high_po 0.35 um length: L = (R - 683 ohm) / (998 ohm/um) - 0.247 um} -250 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=160
L=0.15
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 -30 20 -60 {lab=T}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l13 sig_type=std_logic lab=T}
N 20 30 20 60 {lab=MID}
C {devices/lab_pin.sym} 20 60 0 1 {name=l14 sig_type=std_logic lab=MID}
C {sky130_fd_pr/res_high_po_0p35.sym} -140 30 0 0 {name=RG1
L=27.25
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -140 0 -20 0 {lab=G1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} -140 60 0 0 {name=l16 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} -160 30 0 0 {name=l17 sig_type=std_logic lab=VDNW}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 -30 0 0 {name=RB1
L=343.51
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l18 sig_type=std_logic lab=VPW}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l19 sig_type=std_logic lab=VDNW}
N 20 0 180 0 {lab=PW1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l21 sig_type=std_logic lab=PW1}
T {28.1 kohm, 4.5 Mohm um / W
off tau >= 1.6 ns, res low
on tau <= 10 ns, res high} -250 90 0 0 0.25 0.25 {}
T {160 um, 32 x 5 um:
stack about 10 ohm on,
50 ohm with RT1-RT4} -30 90 0 0 0.25 0.25 {}
T {344 kohm, 55 Mohm um / W
p-well tau >= 50 ns
at res low} 150 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2
W=160
L=0.15
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 270 20 240 {lab=MID}
C {devices/lab_pin.sym} 20 240 0 1 {name=l22 sig_type=std_logic lab=MID}
N 20 330 20 360 {lab=VSST}
C {devices/lab_pin.sym} 20 360 0 1 {name=l23 sig_type=std_logic lab=VSST}
C {sky130_fd_pr/res_high_po_0p35.sym} -140 330 0 0 {name=RG2
L=27.25
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -140 300 -20 300 {lab=G2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} -140 360 0 0 {name=l25 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} -160 330 0 0 {name=l26 sig_type=std_logic lab=VDNW}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 270 0 0 {name=RB2
L=343.51
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 240 0 0 {name=l27 sig_type=std_logic lab=VPW}
C {devices/lab_pin.sym} 160 270 0 0 {name=l28 sig_type=std_logic lab=VDNW}
N 20 300 180 300 {lab=PW2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l30 sig_type=std_logic lab=PW2}
T {28.1 kohm, 4.5 Mohm um / W
off tau >= 1.6 ns, res low
on tau <= 10 ns, res high} -250 390 0 0 0.25 0.25 {}
T {160 um, 32 x 5 um:
stack about 10 ohm on,
50 ohm with RT1-RT4} -30 390 0 0 0.25 0.25 {}
T {344 kohm, 55 Mohm um / W
p-well tau >= 50 ns
at res low} 150 390 0 0 0.25 0.25 {}
T {BLEED} 750 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RD1
L=99.27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l31 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l32 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 780 0 0 0 {name=l33 sig_type=std_logic lab=VDNW}
T {100 kohm:
DC path for MID} 770 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 300 0 0 {name=RD2
L=99.27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 330 0 0 {name=l34 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 800 270 0 0 {name=l35 sig_type=std_logic lab=VSST}
C {devices/lab_pin.sym} 780 300 0 0 {name=l36 sig_type=std_logic lab=VDNW}
T {100 kohm:
DC path for MID} 770 350 0 0 0.25 0.25 {}
