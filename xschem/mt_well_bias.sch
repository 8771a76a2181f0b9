v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -500 -240 0 0 {name=p3 lab=VDNW}
C {devices/iopin.sym} -500 -210 0 0 {name=p4 lab=VPW}
T {WELL BIAS} -250 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 0 0 0 {name=RN
L=99.27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l2 sig_type=std_logic lab=VDNW}
C {devices/lab_pin.sym} -220 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {100 kohm, VDD to VDNW:
carries only junction
leakage} -250 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=RP
L=9.09
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l5 sig_type=std_logic lab=VPW}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {10 kohm, VSS to VPW:
carries only junction
leakage} 50 60 0 0 0.25 0.25 {}
T {DECOUPLING} -250 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 350 0 0 {name=CN
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} -200 320 0 0 {name=l7 sig_type=std_logic lab=VDNW}
C {devices/lab_pin.sym} -200 380 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {30 x 30 um: about 1.8 pF
from VDNW to VSS} -250 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 350 0 0 {name=CP
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 100 320 0 0 {name=l9 sig_type=std_logic lab=VPW}
C {devices/lab_pin.sym} 100 380 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {30 x 30 um: about 1.8 pF
from VPW to VSS} 50 410 0 0 0.25 0.25 {}
