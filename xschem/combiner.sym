v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 80 -110 100 -110 {}
L 4 80 -90 100 -90 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vcc dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=gnd dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=x_p dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=x_n dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=y_p dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=y_n dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=cx dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=cy dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=vtail dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=band0_hb dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=band1_hb dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=band2_hb dir=in}
B 5 97.5 -112.5 102.5 -107.5 {name=out_p dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=out_n dir=out}
T {vcc} -75 -117.5 0 0 0.2 0.2 {}
T {gnd} -75 -97.5 0 0 0.2 0.2 {}
T {x_p} -75 -77.5 0 0 0.2 0.2 {}
T {x_n} -75 -57.5 0 0 0.2 0.2 {}
T {y_p} -75 -37.5 0 0 0.2 0.2 {}
T {y_n} -75 -17.5 0 0 0.2 0.2 {}
T {cx} -75 2.5 0 0 0.2 0.2 {}
T {cy} -75 22.5 0 0 0.2 0.2 {}
T {vtail} -75 42.5 0 0 0.2 0.2 {}
T {band0_hb} -75 62.5 0 0 0.2 0.2 {}
T {band1_hb} -75 82.5 0 0 0.2 0.2 {}
T {band2_hb} -75 102.5 0 0 0.2 0.2 {}
T {out_p} 75 -117.5 0 1 0.2 0.2 {}
T {out_n} 75 -97.5 0 1 0.2 0.2 {}
T {@symname} 0 135 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -150 0 0 0.2 0.2 {hcenter=true}
