v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 120 -80 120 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vcc dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=gnd dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vctrl dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vmid dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=ib dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=cx dir=out}
B 5 97.5 17.5 102.5 22.5 {name=cy dir=out}
B 5 -102.5 117.5 -97.5 122.5 {name=rst_n dir=in}
T {vcc} -75 -87.5 0 0 0.2 0.2 {}
T {gnd} -75 -47.5 0 0 0.2 0.2 {}
T {vctrl} -75 -7.5 0 0 0.2 0.2 {}
T {vmid} -75 32.5 0 0 0.2 0.2 {}
T {ib} -75 72.5 0 0 0.2 0.2 {}
T {cx} 75 -27.5 0 1 0.2 0.2 {}
T {cy} 75 12.5 0 1 0.2 0.2 {}
T {rst_n} -75 112.5 0 0 0.2 0.2 {}
T {@symname} 0 -125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 145 0 0 0.25 0.25 {hcenter=true}
