v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vctrl}
C {iopin.sym} -400 40 0 1 {name=p2 lab=gnd}
T {zero resistor} 0 -210 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 80 -60 0 0 {name=R1
w=1u
l=15.25u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 80 -90 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 80 -30 0 0 {name=l2 sig_type=std_logic lab=vcap}
T {3.99 kohm for 3.2 MHz at the measured 2.76 GHz/V, 1 um wide like the converter emitter resistor} 20 35 0 0 0.2 0.2 {}
T {c1, eight equal units} 0 250 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 80 400 0 0 {name=C10
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 370 0 0 {name=l3 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 80 430 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {6.45 pF, under the 8 pF cell limit, 51.6 pF in all} 20 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 400 0 0 {name=C11
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 380 370 0 0 {name=l5 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 380 430 0 0 {name=l6 sig_type=std_logic lab=gnd}
T {c1 unit} 320 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 400 0 0 {name=C12
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 680 370 0 0 {name=l7 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 680 430 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {c1 unit} 620 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 400 0 0 {name=C13
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 980 370 0 0 {name=l9 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 980 430 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {c1 unit} 920 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 400 0 0 {name=C14
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1280 370 0 0 {name=l11 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 1280 430 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {c1 unit} 1220 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 400 0 0 {name=C15
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1580 370 0 0 {name=l13 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 1580 430 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {c1 unit} 1520 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 400 0 0 {name=C16
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1880 370 0 0 {name=l15 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 1880 430 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {c1 unit} 1820 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2180 400 0 0 {name=C17
model=cap_cmim
w=65.5u
l=65.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2180 370 0 0 {name=l17 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 2180 430 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {c1 unit} 2120 495 0 0 0.2 0.2 {}
T {c2} 0 710 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 80 860 0 0 {name=C2
model=cap_cmim
w=46.3u
l=46.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 830 0 0 {name=l19 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 80 890 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {3.22 pF, c1/c2 near 16} 20 955 0 0 0.2 0.2 {}
T {wires} 0 1170 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 80 1320 0 0 {name=CW_vcap model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 80 1290 0 0 {name=l21 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 80 1350 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {across the c1 array} 20 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1320 0 0 {name=CW_vctrl model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 300 1290 0 0 {name=l23 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 300 1350 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {r1 and c2 to the port} 240 1415 0 0 0.2 0.2 {}
