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
L 4 -100 320 100 320 {}
L 4 -100 -20 -100 320 {}
L 4 100 -20 100 320 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcc dir=inout}
L 4 -120 0 -100 0 {}
T {vcc} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vddl dir=inout}
L 4 -120 20 -100 20 {}
T {vddl} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=gnd dir=inout}
L 4 -120 40 -100 40 {}
T {gnd} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=up_h dir=in}
L 4 -120 60 -100 60 {}
T {up_h} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=up_hb dir=in}
L 4 -120 80 -100 80 {}
T {up_hb} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=dn_h dir=in}
L 4 -120 100 -100 100 {}
T {dn_h} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=dn_hb dir=in}
L 4 -120 120 -100 120 {}
T {dn_hb} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=tri dir=in}
L 4 -120 140 -100 140 {}
T {tri} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=preset dir=in}
L 4 -120 160 -100 160 {}
T {preset} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=icp0 dir=in}
L 4 -120 180 -100 180 {}
T {icp0} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=icp1 dir=in}
L 4 -120 200 -100 200 {}
T {icp1} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=icp2 dir=in}
L 4 -120 220 -100 220 {}
T {icp2} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=vmid dir=in}
L 4 -120 240 -100 240 {}
T {vmid} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=ib dir=inout}
L 4 -120 260 -100 260 {}
T {ib} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=vctrl dir=inout}
L 4 -120 280 -100 280 {}
T {vctrl} -95 274 0 0 0.2 0.2 {}
T {@symname} 0 325 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
