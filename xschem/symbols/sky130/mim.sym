v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist sky130_fd_pr__cap_mim_m3_1 W=@W L=@L"
template="name=XC1 W=10 L=10"}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=c0 dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=c1 dir=inout}
T {@name} 15 -17.5 0 0 0.2 0.2 {}
T {@W x @L} 15 2.5 0 0 0.2 0.2 {}
