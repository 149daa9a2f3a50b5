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
L 4 -100 160 100 160 {}
L 4 -100 -20 -100 160 {}
L 4 100 -20 100 160 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vddl dir=inout}
L 4 -120 0 -100 0 {}
T {vddl} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=gnd dir=inout}
L 4 -120 20 -100 20 {}
T {gnd} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=pre dir=in}
L 4 -120 40 -100 40 {}
T {pre} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=s0 dir=in}
L 4 -120 60 -100 60 {}
T {s0} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=s1 dir=in}
L 4 -120 80 -100 80 {}
T {s1} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=s2 dir=in}
L 4 -120 100 -100 100 {}
T {s2} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=align dir=in}
L 4 -120 120 -100 120 {}
T {align} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=ref dir=in}
L 4 -120 140 -100 140 {}
T {ref} -95 134 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=mod dir=out}
L 4 100 0 120 0 {}
T {mod} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=div dir=out}
L 4 100 20 120 20 {}
T {div} 95 14 0 1 0.2 0.2 {}
T {@symname} 0 165 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
