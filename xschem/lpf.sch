v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -200 0 -200 {}
N 0 -200 100 -200 {}
N 100 -200 300 -200 {}
N 0 -200 0 -160 {}
N 100 -200 100 -160 {}
N 300 -200 300 -160 {}
N 300 -100 300 0 {}
N 300 0 400 0 {}
N 400 0 500 0 {}
N 500 0 600 0 {}
N 600 0 700 0 {}
N 700 0 800 0 {}
N 800 0 900 0 {}
N 900 0 1000 0 {}
N 1000 0 1100 0 {}
N 1100 0 1200 0 {}
N 0 -100 0 100 {}
N 100 -100 100 100 {}
N 400 60 400 100 {}
N 500 60 500 100 {}
N 600 60 600 100 {}
N 700 60 700 100 {}
N 800 60 800 100 {}
N 900 60 900 100 {}
N 1000 60 1000 100 {}
N 1100 60 1100 100 {}
N 1200 60 1200 100 {}
N -300 100 0 100 {}
N 0 100 100 100 {}
N 100 100 400 100 {}
N 400 100 500 100 {}
N 500 100 600 100 {}
N 600 100 700 100 {}
N 700 100 800 100 {}
N 800 100 900 100 {}
N 900 100 1000 100 {}
N 1000 100 1100 100 {}
N 1100 100 1200 100 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=vctrl}
C {iopin.sym} -300 100 0 1 {name=p2 lab=gnd}
T {zero resistor} 320 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 300 -130 0 0 {name=R1
w=1u
l=15.25u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 0 0 0 {name=l1 sig_type=std_logic lab=vcap}
T {3.99 kohm for 3.2 MHz at the measured 2.76 GHz/V, 1 um wide like the converter emitter resistor} 340 -150 0 0 0.2 0.2 {}
T {c1, eight equal units} 400 -70 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 400 30 0 0 {name=C10
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
T {6.45 pF, under the 8 pF cell limit, 51.6 pF in all} 380 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 30 0 0 {name=C11
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
T {c1 unit} 480 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 30 0 0 {name=C12
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
T {c1 unit} 580 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 30 0 0 {name=C13
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
T {c1 unit} 680 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 30 0 0 {name=C14
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
T {c1 unit} 780 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 30 0 0 {name=C15
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
T {c1 unit} 880 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 30 0 0 {name=C16
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
T {c1 unit} 980 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 30 0 0 {name=C17
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
T {c1 unit} 1080 120 0 0 0.2 0.2 {}
T {c2} 120 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 100 -130 0 0 {name=C2
model=cap_cmim
w=46.3u
l=46.3u
m=1
spiceprefix=X
}
T {3.22 pF, c1/c2 near 16} 120 -150 0 0 0.2 0.2 {}
T {wires} 1220 -70 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 1200 30 0 0 {name=CW_vcap model=cparasitic C=20f spiceprefix=X}
T {across the c1 array} 1220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -130 0 0 {name=CW_vctrl model=cparasitic C=6f spiceprefix=X}
T {r1 and c2 to the port} -170 -130 0 0 0.2 0.2 {}
