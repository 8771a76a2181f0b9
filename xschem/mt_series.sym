v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -40 110 -40 {}
L 4 -110 60 110 60 {}
L 4 -110 -40 -110 60 {}
L 4 110 -40 110 60 {}
L 4 -130 -20 -110 -20 {}
L 4 130 -20 110 -20 {}
L 4 -130 0 -110 0 {}
L 4 130 0 110 0 {}
L 4 130 20 110 20 {}
L 4 130 40 110 40 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=RFI dir=inout}
B 5 127.5 -22.5 132.5 -17.5 {name=RFA dir=inout}
B 5 -132.5 -2.5 -127.5 2.5 {name=GS dir=in}
B 5 127.5 -2.5 132.5 2.5 {name=VPW dir=inout}
B 5 127.5 17.5 132.5 22.5 {name=VDNW dir=inout}
B 5 127.5 37.5 132.5 42.5 {name=PW1 dir=inout}
T {RFI} -105 -24 0 0 0.2 0.2 {}
T {RFA} 105 -24 0 1 0.2 0.2 {}
T {GS} -105 -4 0 0 0.2 0.2 {}
T {VPW} 105 -4 0 1 0.2 0.2 {}
T {VDNW} 105 16 0 1 0.2 0.2 {}
T {PW1} 105 36 0 1 0.2 0.2 {}
T {@symname} -50 65 0 0 0.3 0.3 {}
T {@name} 110 -55 0 0 0.2 0.2 {}
