v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -200 0 0 {name=p1 lab=RFI}
C {devices/iopin.sym} -500 -170 0 0 {name=p2 lab=RFA}
C {devices/ipin.sym} -500 -140 0 0 {name=p3 lab=GS}
C {devices/iopin.sym} -500 -110 0 0 {name=p4 lab=VPW}
C {devices/iopin.sym} -500 -80 0 0 {name=p5 lab=VDNW}
C {devices/iopin.sym} -500 -50 0 0 {name=p6 lab=PW1}
T {SERIES DEVICE} -250 -200 0 0 0.4 0.4 {}
T {res_high_po 0.35 um length: L = (R - 683 ohm) / (998 ohm/um) - 0.247 um} -250 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=120
L=0.15
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 -30 20 -60 {lab=RFI}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=RFI}
N 20 30 20 60 {lab=RFA}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=RFA}
C {sky130_fd_pr/res_high_po_0p35.sym} -140 30 0 0 {name=RG1
L=36.64
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -140 0 -20 0 {lab=G1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} -140 60 0 0 {name=l4 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} -160 30 0 0 {name=l5 sig_type=std_logic lab=VDNW}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 -30 0 0 {name=RB1
L=458.32
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l6 sig_type=std_logic lab=VPW}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l7 sig_type=std_logic lab=VDNW}
N 20 0 180 0 {lab=PW1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=PW1}
T {37.5 kohm, 4.5 Mohm um / W
off tau >= 1.6 ns, res low
on tau <= 10 ns, res high} -250 90 0 0 0.25 0.25 {}
T {120 um, 24 x 5 um: 6.6 ohm
on at tt, 9.3 ohm at ss hot.
Not wider: the off capacitance
sets isolation with the rated
shared return} -30 90 0 0 0.25 0.25 {}
T {458 kohm, 55 Mohm um / W
p-well tau >= 50 ns
at res low} 150 90 0 0 0.25 0.25 {}
