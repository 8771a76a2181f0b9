* mt_inductor: lumped line inductor, Q = 10 at 3 GHz
.subckt mt_inductor A B l=0.75n
* series loss sets Q = 2 pi f L / R = 10 at 3 GHz
.param rseries={2*3.14159265*3e9*l/10}
L1 A N {l}
R1 N B {rseries}
.ends mt_inductor
