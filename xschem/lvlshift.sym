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
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcc dir=inout}
L 4 -120 0 -100 0 {}
T {vcc} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vddl dir=inout}
L 4 -120 20 -100 20 {}
T {vddl} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=gnd dir=inout}
L 4 -120 40 -100 40 {}
T {gnd} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=up dir=in}
L 4 -120 60 -100 60 {}
T {up} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=dn dir=in}
L 4 -120 80 -100 80 {}
T {dn} -95 74 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=up_h dir=out}
L 4 100 0 120 0 {}
T {up_h} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=up_hb dir=out}
L 4 100 20 120 20 {}
T {up_hb} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=dn_h dir=out}
L 4 100 40 120 40 {}
T {dn_h} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=dn_hb dir=out}
L 4 100 60 120 60 {}
T {dn_hb} 95 54 0 1 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
