v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 100 100 100 {}
L 4 -100 -20 -100 100 {}
L 4 100 -20 100 100 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcc dir=inout}
L 4 -120 0 -100 0 {}
T {vcc} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=gnd dir=inout}
L 4 -120 20 -100 20 {}
T {gnd} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=in_p dir=in}
L 4 -120 40 -100 40 {}
T {in_p} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=in_n dir=in}
L 4 -120 60 -100 60 {}
T {in_n} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ib dir=inout}
L 4 -120 80 -100 80 {}
T {ib} -95 74 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=out_p dir=out}
L 4 100 0 120 0 {}
T {out_p} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=out_n dir=out}
L 4 100 20 120 20 {}
T {out_n} 95 14 0 1 0.2 0.2 {}
T {@symname} 0 105 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
