v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vcc dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vddl dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gnd dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=band0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=band1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=band2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ib_dac dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=vtail dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=band0_hb dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=band1_hb dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=band2_hb dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=preset dir=in}
T {vcc} -75 -67.5 0 0 0.2 0.2 {}
T {vddl} -75 -47.5 0 0 0.2 0.2 {}
T {gnd} -75 -27.5 0 0 0.2 0.2 {}
T {band0} -75 -7.5 0 0 0.2 0.2 {}
T {band1} -75 12.5 0 0 0.2 0.2 {}
T {band2} -75 32.5 0 0 0.2 0.2 {}
T {ib_dac} -75 52.5 0 0 0.2 0.2 {}
T {vtail} 75 -67.5 0 1 0.2 0.2 {}
T {band0_hb} 75 -47.5 0 1 0.2 0.2 {}
T {band1_hb} 75 -27.5 0 1 0.2 0.2 {}
T {band2_hb} 75 -7.5 0 1 0.2 0.2 {}
T {preset} -75 72.5 0 0 0.2 0.2 {}
T {@symname} 0 105 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -100 0 0 0.2 0.2 {hcenter=true}
