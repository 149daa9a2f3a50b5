v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vcc dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=gnd dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=in_p dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=in_n dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=vtail dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=band0_hb dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=band1_hb dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=band2_hb dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=out_p dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=out_n dir=out}
T {vcc} -75 -77.5 0 0 0.2 0.2 {}
T {gnd} -75 -57.5 0 0 0.2 0.2 {}
T {in_p} -75 -37.5 0 0 0.2 0.2 {}
T {in_n} -75 -17.5 0 0 0.2 0.2 {}
T {vtail} -75 2.5 0 0 0.2 0.2 {}
T {band0_hb} -75 22.5 0 0 0.2 0.2 {}
T {band1_hb} -75 42.5 0 0 0.2 0.2 {}
T {band2_hb} -75 62.5 0 0 0.2 0.2 {}
T {out_p} 75 -77.5 0 1 0.2 0.2 {}
T {out_n} 75 -57.5 0 1 0.2 0.2 {}
T {@symname} 0 95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -110 0 0 0.2 0.2 {hcenter=true}
