v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=pmos
format="@name @pinlist sg13_lv_pmos w=@W l=@L ng=1 m=1"
template="name=XM1 W=1 L=1 vt=\"\""}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 5 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -17.5 0 0 0.2 0.2 {}
T {@W / @L @vt} 25 2.5 0 0 0.2 0.2 {}
A 4 -7.5 0 2.5 0 360 {}
