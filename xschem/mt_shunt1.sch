v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=RFA}
C {devices/ipin.sym} -500 -270 0 0 {name=p2 lab=GT}
C {devices/iopin.sym} -500 -240 0 0 {name=p3 lab=VPW}
C {devices/iopin.sym} -500 -210 0 0 {name=p4 lab=VDNW}
C {devices/iopin.sym} -500 -180 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -500 -150 0 0 {name=p6 lab=PWA1}
C {devices/iopin.sym} -500 -120 0 0 {name=p7 lab=PWA2}
C {devices/iopin.sym} -500 -90 0 0 {name=p8 lab=PWB1}
C {devices/iopin.sym} -500 -60 0 0 {name=p9 lab=PWB2}
T {Keep each arm two high: a single grounded off device
would conduct at the compression target.} -250 -260 0 0 0.25 0.25 {}
T {res_high_po 0.35 um length: L = (R - 683 ohm) / (998 ohm/um) - 0.247 um} -250 -190 0 0 0.25 0.25 {}
T {ARM A} -250 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA1
W=60
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 -30 20 -60 {lab=RFA}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=RFA}
N 20 30 20 60 {lab=MIDA}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=MIDA}
C {sky130_fd_pr/res_high_po_0p35.sym} -140 30 0 0 {name=RGA1
L=74.22
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -140 0 -20 0 {lab=GA1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=GA1}
C {devices/lab_pin.sym} -140 60 0 0 {name=l4 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} -160 30 0 0 {name=l5 sig_type=std_logic lab=VDNW}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 -30 0 0 {name=RBA1
L=917.57
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l6 sig_type=std_logic lab=VPW}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l7 sig_type=std_logic lab=VDNW}
N 20 0 180 0 {lab=PWA1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=PWA1}
T {75 kohm, 4.5 Mohm um / W
off tau >= 1.6 ns, res low
on tau <= 10 ns, res high} -250 90 0 0 0.25 0.25 {}
T {60 um, 12 x 5 um: with
the series output side,
about 150 fF at RFA} -30 90 0 0 0.25 0.25 {}
T {917 kohm, 55 Mohm um / W
p-well tau >= 50 ns
at res low} 150 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MA2
W=60
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 270 20 240 {lab=MIDA}
C {devices/lab_pin.sym} 20 240 0 1 {name=l10 sig_type=std_logic lab=MIDA}
N 20 330 20 360 {lab=VSS}
C {devices/lab_pin.sym} 20 360 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -140 330 0 0 {name=RGA2
L=74.22
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -140 300 -20 300 {lab=GA2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 sig_type=std_logic lab=GA2}
C {devices/lab_pin.sym} -140 360 0 0 {name=l13 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} -160 330 0 0 {name=l14 sig_type=std_logic lab=VDNW}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 270 0 0 {name=RBA2
L=917.57
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 240 0 0 {name=l15 sig_type=std_logic lab=VPW}
C {devices/lab_pin.sym} 160 270 0 0 {name=l16 sig_type=std_logic lab=VDNW}
N 20 300 180 300 {lab=PWA2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l18 sig_type=std_logic lab=PWA2}
T {75 kohm, 4.5 Mohm um / W
off tau >= 1.6 ns, res low
on tau <= 10 ns, res high} -250 390 0 0 0.25 0.25 {}
T {60 um, 12 x 5 um: with
the series output side,
about 150 fF at RFA} -30 390 0 0 0.25 0.25 {}
T {917 kohm, 55 Mohm um / W
p-well tau >= 50 ns
at res low} 150 390 0 0 0.25 0.25 {}
T {BLEED} 750 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RDA1
L=99.27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l19 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l20 sig_type=std_logic lab=MIDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l21 sig_type=std_logic lab=VDNW}
T {100 kohm:
DC path for MIDA} 770 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 300 0 0 {name=RDA2
L=99.27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 330 0 0 {name=l22 sig_type=std_logic lab=MIDA}
C {devices/lab_pin.sym} 800 270 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 300 0 0 {name=l24 sig_type=std_logic lab=VDNW}
T {100 kohm:
DC path for MIDA} 770 350 0 0 0.25 0.25 {}
T {ARM B} 1050 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MB1
W=60
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1320 -30 1320 -60 {lab=RFA}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l25 sig_type=std_logic lab=RFA}
N 1320 30 1320 60 {lab=MIDB}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l26 sig_type=std_logic lab=MIDB}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 30 0 0 {name=RGB1
L=74.22
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1160 0 1280 0 {lab=GB1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l27 sig_type=std_logic lab=GB1}
C {devices/lab_pin.sym} 1160 60 0 0 {name=l28 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l29 sig_type=std_logic lab=VDNW}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 -30 0 0 {name=RBB1
L=917.57
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l30 sig_type=std_logic lab=VPW}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l31 sig_type=std_logic lab=VDNW}
N 1320 0 1480 0 {lab=PWB1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l33 sig_type=std_logic lab=PWB1}
T {75 kohm, 4.5 Mohm um / W
off tau >= 1.6 ns, res low
on tau <= 10 ns, res high} 1050 90 0 0 0.25 0.25 {}
T {60 um, 12 x 5 um: with
the series output side,
about 150 fF at RFA} 1270 90 0 0 0.25 0.25 {}
T {917 kohm, 55 Mohm um / W
p-well tau >= 50 ns
at res low} 1450 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MB2
W=60
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1320 270 1320 240 {lab=MIDB}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l34 sig_type=std_logic lab=MIDB}
N 1320 330 1320 360 {lab=VSS}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 330 0 0 {name=RGB2
L=74.22
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1160 300 1280 300 {lab=GB2}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l36 sig_type=std_logic lab=GB2}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l37 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} 1140 330 0 0 {name=l38 sig_type=std_logic lab=VDNW}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 270 0 0 {name=RBB2
L=917.57
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l39 sig_type=std_logic lab=VPW}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l40 sig_type=std_logic lab=VDNW}
N 1320 300 1480 300 {lab=PWB2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l42 sig_type=std_logic lab=PWB2}
T {75 kohm, 4.5 Mohm um / W
off tau >= 1.6 ns, res low
on tau <= 10 ns, res high} 1050 390 0 0 0.25 0.25 {}
T {60 um, 12 x 5 um: with
the series output side,
about 150 fF at RFA} 1270 390 0 0 0.25 0.25 {}
T {917 kohm, 55 Mohm um / W
p-well tau >= 50 ns
at res low} 1450 390 0 0 0.25 0.25 {}
T {BLEED} 2050 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 0 0 0 {name=RDB1
L=99.27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l43 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l44 sig_type=std_logic lab=MIDB}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l45 sig_type=std_logic lab=VDNW}
T {100 kohm:
DC path for MIDB} 2070 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 300 0 0 {name=RDB2
L=99.27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l46 sig_type=std_logic lab=MIDB}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l48 sig_type=std_logic lab=VDNW}
T {100 kohm:
DC path for MIDB} 2070 350 0 0 0.25 0.25 {}
