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
L 4 -110 120 110 120 {}
L 4 -110 -40 -110 120 {}
L 4 110 -40 110 120 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 0 -110 0 {}
L 4 130 -20 110 -20 {}
L 4 130 0 110 0 {}
L 4 130 20 110 20 {}
L 4 130 40 110 40 {}
L 4 130 60 110 60 {}
L 4 130 80 110 80 {}
L 4 130 100 110 100 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=RFA dir=inout}
B 5 -132.5 -2.5 -127.5 2.5 {name=GT dir=in}
B 5 127.5 -22.5 132.5 -17.5 {name=VPW dir=inout}
B 5 127.5 -2.5 132.5 2.5 {name=VDNW dir=inout}
B 5 127.5 17.5 132.5 22.5 {name=VSS dir=inout}
B 5 127.5 37.5 132.5 42.5 {name=PWA1 dir=inout}
B 5 127.5 57.5 132.5 62.5 {name=PWA2 dir=inout}
B 5 127.5 77.5 132.5 82.5 {name=PWB1 dir=inout}
B 5 127.5 97.5 132.5 102.5 {name=PWB2 dir=inout}
T {RFA} -105 -24 0 0 0.2 0.2 {}
T {GT} -105 -4 0 0 0.2 0.2 {}
T {VPW} 105 -24 0 1 0.2 0.2 {}
T {VDNW} 105 -4 0 1 0.2 0.2 {}
T {PWA1} 105 36 0 1 0.2 0.2 {}
T {PWA2} 105 56 0 1 0.2 0.2 {}
T {PWB1} 105 76 0 1 0.2 0.2 {}
T {PWB2} 105 96 0 1 0.2 0.2 {}
T {VSS} 105 16 0 1 0.2 0.2 {}
T {@symname} -50 125 0 0 0.3 0.3 {}
T {@name} 110 -55 0 0 0.2 0.2 {}
