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
L 4 -100 240 100 240 {}
L 4 -100 -20 -100 240 {}
L 4 100 -20 100 240 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcc dir=inout}
L 4 -120 0 -100 0 {}
T {vcc} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vddl dir=inout}
L 4 -120 20 -100 20 {}
T {vddl} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=gnd dir=inout}
L 4 -120 40 -100 40 {}
T {gnd} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=rst_n dir=in}
L 4 -120 60 -100 60 {}
T {rst_n} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vmid dir=out}
L 4 -120 80 -100 80 {}
T {vmid} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=ib_dac dir=out}
L 4 -120 100 -100 100 {}
T {ib_dac} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ib_vtoc dir=out}
L 4 -120 120 -100 120 {}
T {ib_vtoc} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=ib_cp dir=out}
L 4 -120 140 -100 140 {}
T {ib_cp} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=ib_div2 dir=out}
L 4 -120 160 -100 160 {}
T {ib_div2} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=ib_div23 dir=out}
L 4 -120 180 -100 180 {}
T {ib_div23} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=ib_c2c dir=out}
L 4 -120 200 -100 200 {}
T {ib_c2c} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=ib_out dir=out}
L 4 -120 220 -100 220 {}
T {ib_out} -95 214 0 0 0.2 0.2 {}
T {@symname} 0 245 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
