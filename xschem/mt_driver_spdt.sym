v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -60 110 -60 {}
L 4 -110 60 110 60 {}
L 4 -110 -60 -110 60 {}
L 4 110 -60 110 60 {}
L 4 -130 -40 -110 -40 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 20 -110 20 {}
L 4 -130 40 -110 40 {}
L 4 130 -40 110 -40 {}
L 4 130 -20 110 -20 {}
L 4 130 0 110 0 {}
L 4 130 20 110 20 {}
L 4 130 40 110 40 {}
B 5 -132.5 -42.5 -127.5 -37.5 {name=EN dir=in}
B 5 -132.5 -22.5 -127.5 -17.5 {name=SEL dir=in}
B 5 127.5 -42.5 132.5 -37.5 {name=GS1 dir=inout}
B 5 127.5 -22.5 132.5 -17.5 {name=GT1 dir=inout}
B 5 127.5 -2.5 132.5 2.5 {name=GS2 dir=inout}
B 5 127.5 17.5 132.5 22.5 {name=GT2 dir=inout}
B 5 127.5 37.5 132.5 42.5 {name=GTT dir=inout}
B 5 -132.5 17.5 -127.5 22.5 {name=VDD dir=inout}
B 5 -132.5 37.5 -127.5 42.5 {name=VSS dir=inout}
T {EN} -105 -44 0 0 0.2 0.2 {}
T {SEL} -105 -24 0 0 0.2 0.2 {}
T {GS1} 105 -44 0 1 0.2 0.2 {}
T {GT1} 105 -24 0 1 0.2 0.2 {}
T {GS2} 105 -4 0 1 0.2 0.2 {}
T {GT2} 105 16 0 1 0.2 0.2 {}
T {GTT} 105 36 0 1 0.2 0.2 {}
T {VDD} -105 16 0 0 0.2 0.2 {}
T {VSS} -105 36 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} 110 -75 0 0 0.2 0.2 {}
