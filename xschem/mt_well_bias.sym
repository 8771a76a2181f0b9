v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -30 110 -30 {}
L 4 -110 30 110 30 {}
L 4 -110 -30 -110 30 {}
L 4 110 -30 110 30 {}
L 4 -130 -10 -110 -10 {}
L 4 -130 10 -110 10 {}
L 4 130 -10 110 -10 {}
L 4 130 10 110 10 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=VDD dir=inout}
B 5 -132.5 7.5 -127.5 12.5 {name=VSS dir=inout}
B 5 127.5 -12.5 132.5 -7.5 {name=VDNW dir=inout}
B 5 127.5 7.5 132.5 12.5 {name=VPW dir=inout}
T {VDD} -105 -14 0 0 0.2 0.2 {}
T {VSS} -105 6 0 0 0.2 0.2 {}
T {VDNW} 105 -14 0 1 0.2 0.2 {}
T {VPW} 105 6 0 1 0.2 0.2 {}
T {@symname} -50 35 0 0 0.3 0.3 {}
T {@name} 110 -45 0 0 0.2 0.2 {}
