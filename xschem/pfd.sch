v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -20 -90 -20 {}
N -300 280 -90 280 {}
N 90 -20 200 -20 {}
N 200 -20 760 -20 {}
N 200 -20 200 110 {}
N 200 110 320 110 {}
N 90 280 240 280 {}
N 240 280 760 280 {}
N 240 280 240 150 {}
N 240 150 320 150 {}
N 480 150 530 150 {}
N 530 150 580 150 {}
N 660 150 700 150 {}
N 700 150 700 450 {}
N 700 450 -150 450 {}
N -150 450 -150 320 {}
N -150 320 -90 320 {}
N -150 320 -150 20 {}
N -150 20 -90 20 {}
N 840 -20 940 -20 {}
N 840 280 940 280 {}
N 460 600 560 600 {}
N 460 800 560 800 {}
N 100 1030 100 1060 {}
N 100 1060 100 1080 {}
N 100 1140 100 1170 {}
N 100 1060 200 1060 {}
N 200 1060 340 1060 {}
N 340 1060 400 1060 {}
N 340 1060 340 1130 {}
N 60 1000 20 1000 {}
N 20 1000 20 1100 {}
N 20 1100 20 1200 {}
N 20 1200 60 1200 {}
N 20 1100 -40 1100 {}
N 480 1060 520 1060 {}
N 520 1060 600 1060 {}
N 520 1060 520 1250 {}
N 520 1250 280 1250 {}
N 280 1250 280 1160 {}
N 280 1160 300 1160 {}
N -60 1540 40 1540 {}
N 160 1500 220 1500 {}
N 220 1500 260 1500 {}
N 220 1500 220 1700 {}
N 220 1700 920 1700 {}
N 920 1700 920 1560 {}
N 920 1560 940 1560 {}
N 340 1500 380 1500 {}
N 380 1500 430 1500 {}
N 340 1640 400 1640 {}
N 400 1640 400 1540 {}
N 400 1540 430 1540 {}
N 610 1500 680 1500 {}
N 680 1500 740 1500 {}
N 680 1500 680 1440 {}
N 680 1440 760 1440 {}
N 660 1540 740 1540 {}
N 860 1520 900 1520 {}
N 900 1520 940 1520 {}
N 1060 1540 1160 1540 {}
N 100 1930 100 1960 {}
N 100 1960 100 1980 {}
N 100 2040 100 2070 {}
N 100 1960 200 1960 {}
N 200 1960 400 1960 {}
N 480 1960 540 1960 {}
N 540 1960 600 1960 {}
N 680 1960 760 1960 {}
N 60 1900 20 1900 {}
N 20 1900 20 2000 {}
N 20 2000 20 2100 {}
N 20 2100 60 2100 {}
N 20 2000 -40 2000 {}
N 100 2330 100 2360 {}
N 100 2360 100 2380 {}
N 100 2440 100 2470 {}
N 100 2360 200 2360 {}
N 200 2360 400 2360 {}
N 480 2360 540 2360 {}
N 540 2360 600 2360 {}
N 680 2360 760 2360 {}
N 60 2300 20 2300 {}
N 20 2300 20 2400 {}
N 20 2400 20 2500 {}
N 20 2500 60 2500 {}
N 20 2400 -40 2400 {}
N 100 2730 100 2750 {}
N 100 2750 100 2770 {}
N 60 2700 20 2700 {}
N 20 2700 20 2750 {}
N 20 2750 20 2800 {}
N 20 2800 60 2800 {}
N 20 2750 -40 2750 {}
N 290 3080 380 3080 {}
N 380 3080 380 3180 {}
N 380 3180 440 3180 {}
N 290 3280 380 3280 {}
N 380 3280 380 3220 {}
N 380 3220 440 3220 {}
N 560 3200 660 3200 {}
N 990 3200 1100 3200 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=vddl}
C {iopin.sym} -400 -160 0 1 {name=p2 lab=gnd}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 280 0 0 {name=p4 lab=div}
C {ipin.sym} -60 1540 0 0 {name=p5 lab=arm}
C {ipin.sym} -400 -120 0 0 {name=p6 lab=clr}
C {ipin.sym} 660 1540 0 0 {name=p7 lab=off}
C {opin.sym} 940 -20 0 0 {name=p8 lab=up}
C {opin.sym} 940 280 0 0 {name=p9 lab=dn}
C {opin.sym} 1160 1540 0 0 {name=p10 lab=tri}
C {opin.sym} 760 1440 0 0 {name=p11 lab=hold}
C {opin.sym} 1100 3200 0 0 {name=p12 lab=wide}
T {detector flops} -100 -140 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xup VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} -90 0 0 0 {name=l201 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 90 0 0 1 {name=l202 sig_type=std_logic lab=upqn}
C {lab_pin.sym} 200 -20 0 0 {name=l203 sig_type=std_logic lab=upq}
T {set on ref} -60 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 300 0 0 {name=xdn VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} -90 300 0 0 {name=l204 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 90 300 0 1 {name=l205 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} 240 280 0 0 {name=l206 sig_type=std_logic lab=dnq}
T {set on div} -60 360 0 0 0.2 0.2 {}
T {reset path} 320 30 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 400 150 0 0 {name=xrst VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 320 190 0 0 {name=l207 sig_type=std_logic lab=clr}
C {lab_pin.sym} 530 150 0 0 {name=l208 sig_type=std_logic lab=rsta}
T {both set, or clr, so clr clears up and dn too} 340 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 620 150 0 0 {name=xrdly VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 700 150 0 1 {name=l209 sig_type=std_logic lab=rstb}
T {with the gate near 190 ps at tt, both pulses reach full swing, no dead zone} 520 90 0 0 0.2 0.2 {}
T {output buffers} 760 -140 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 800 -20 0 0 {name=xbup VDD=vddl VSS=gnd prefix=sg13g2_ }
T {drives the level shifter} 760 20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 800 280 0 0 {name=xbdn VDD=vddl VSS=gnd prefix=sg13g2_ }
T {drives the level shifter} 760 320 0 0 0.2 0.2 {}
T {edge order} 300 510 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 400 600 0 0 {name=xdnonly VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 340 580 0 0 {name=l210 sig_type=std_logic lab=upq}
C {lab_pin.sym} 340 620 0 0 {name=l211 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 560 600 0 1 {name=l212 sig_type=std_logic lab=dnonly}
T {dn without up: the divided edge came and the reference edge has not, from the flops ahead of the buffers} 600 590 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 400 800 0 0 {name=xuponly VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 340 780 0 0 {name=l213 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 340 820 0 0 {name=l214 sig_type=std_logic lab=upq}
C {lab_pin.sym} 560 800 0 1 {name=l215 sig_type=std_logic lab=uponly}
T {up without dn, the mirror, so upq and dnq carry equal loads} 600 790 0 0 0.2 0.2 {}
T {hold delay stage, started by the divided edge through the dn flop and its buffer} -40 900 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1000 0 0 {name=MPH
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 970 0 1 {name=l216 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 1000 0 1 {name=l217 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -40 1100 0 0 {name=l218 sig_type=std_logic lab=dn}
T {precharge while dn is low, about 7 ns of each cycle in lock} 130 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1200 0 0 {name=MNH
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 1230 0 1 {name=l219 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 100 1200 0 1 {name=l220 sig_type=std_logic lab=gnd}
T {discharge switch, wide so that rh sets the delay} -320 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1110 0 0 {name=RH
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 1060 0 0 {name=l221 sig_type=std_logic lab=hx}
C {lab_pin.sym} 100 1140 0 0 {name=l222 sig_type=std_logic lab=hr}
T {10.4 kohm, 9.2 at ff and 11.5 at ss} -320 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1090 0 0 {name=CH
model=cap_cmim
w=9.3u
l=9.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 1120 0 1 {name=l223 sig_type=std_logic lab=gnd}
T {0.13 pF, rc 1.36 ns at tt, 1.10 at ff and 1.67 at ss} 660 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 440 1060 0 0 {name=xhinv VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 600 1060 0 1 {name=l224 sig_type=std_logic lab=divd}
T {trips near vddl/2, one stage, as each stage after the slow ramp adds its delay} 660 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1160 0 0 {name=MNHX
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1190 0 1 {name=l225 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 340 1160 0 1 {name=l226 sig_type=std_logic lab=gnd}
T {regenerative, pulls hx down once divd starts to rise, so the slow ramp gives a sharp edge; mph overrides it} 660 1170 0 0 0.2 0.2 {}
T {hold flop} -40 1380 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1500 0 0 {name=xmatchb VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 380 1500 0 0 {name=l227 sig_type=std_logic lab=matchb}
T {clock of the hold flop} 260 1460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 1520 0 0 {name=xhf VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 430 1520 0 0 {name=l228 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 610 1520 0 1 {name=l229 sig_type=std_logic lab=holdn}
T {clocked only by the match, so the hold and the pump judge the same instant, held until clr, its only reset} 430 1340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1640 0 0 {name=xclr VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 260 1640 0 0 {name=l230 sig_type=std_logic lab=clr}
C {lab_pin.sym} 400 1640 0 1 {name=l231 sig_type=std_logic lab=clrb}
T {clr is active high} 260 1670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 1500 0 0 {name=xmatch VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 40 1460 0 0 {name=l232 sig_type=std_logic lab=divd}
C {lab_pin.sym} 40 1500 0 0 {name=l233 sig_type=std_logic lab=dnonly}
C {lab_pin.sym} 220 1500 0 0 {name=l234 sig_type=std_logic lab=match}
T {low from the end of the stage while dn is high without up} -300 1620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 1520 0 0 {name=xheld VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 900 1520 0 0 {name=l235 sig_type=std_logic lab=held}
T {low while the hold or off is set} 760 1465 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1000 1540 0 0 {name=xtri VDD=vddl VSS=gnd prefix=sg13g2_ }
T {tri is hold, off or the match, so the pump stops without waiting for the hold flop, double drive for the pump's fast path} 1000 1600 0 0 0.2 0.2 {}
T {long-pulse stages, each started by its own flop} -40 1800 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1900 0 0 {name=MPWD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 1870 0 1 {name=l236 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 1900 0 1 {name=l237 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -40 2000 0 0 {name=l238 sig_type=std_logic lab=dn}
T {precharge while dn is low} 130 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2100 0 0 {name=MNWD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 2130 0 1 {name=l239 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 100 2100 0 1 {name=l240 sig_type=std_logic lab=gnd}
T {discharge switch, as mnh} -320 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 2010 0 0 {name=RWD
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 1960 0 0 {name=l241 sig_type=std_logic lab=wdx}
C {lab_pin.sym} 100 2040 0 0 {name=l242 sig_type=std_logic lab=wdr}
T {as rh, so the bound tracks the hold over corners} -320 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1990 0 0 {name=CWD
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 2020 0 1 {name=l243 sig_type=std_logic lab=gnd}
T {54 fF, bound near 0.7 ns of lag at tt} 240 2030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 440 1960 0 0 {name=xwdinv VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 540 1960 0 1 {name=l244 sig_type=std_logic lab=wdxb}
T {trips near vddl/2} 400 1920 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 640 1960 0 0 {name=xwdbuf VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 760 1960 0 1 {name=l245 sig_type=std_logic lab=divw}
T {sharpens the edge} 600 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2300 0 0 {name=MPWU
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 2270 0 1 {name=l246 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 2300 0 1 {name=l247 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -40 2400 0 0 {name=l248 sig_type=std_logic lab=up}
T {as mpwd, on up} 130 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2500 0 0 {name=MNWU
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 2530 0 1 {name=l249 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 100 2500 0 1 {name=l250 sig_type=std_logic lab=gnd}
T {as mnwd} -320 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 2410 0 0 {name=RWU
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 2360 0 0 {name=l251 sig_type=std_logic lab=wux}
C {lab_pin.sym} 100 2440 0 0 {name=l252 sig_type=std_logic lab=wur}
T {as rwd} -320 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2390 0 0 {name=CWU
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 2420 0 1 {name=l253 sig_type=std_logic lab=gnd}
T {as cwd} 240 2430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 440 2360 0 0 {name=xwuinv VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 540 2360 0 1 {name=l254 sig_type=std_logic lab=wuxb}
T {as xwdinv} 400 2320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 640 2360 0 0 {name=xwubuf VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 760 2360 0 1 {name=l255 sig_type=std_logic lab=refw}
T {as xwdbuf} 600 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2700 0 0 {name=MPDU
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 2670 0 1 {name=l256 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 2700 0 1 {name=l257 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 2750 0 1 {name=l258 sig_type=std_logic lab=updummy}
C {lab_pin.sym} -40 2750 0 0 {name=l259 sig_type=std_logic lab=up}
T {dummy, loads up as mph loads dn} 130 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2800 0 0 {name=MNDU
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 2830 0 1 {name=l260 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 100 2800 0 1 {name=l261 sig_type=std_logic lab=gnd}
T {dummy, loads up as mnh loads dn} 130 2810 0 0 0.2 0.2 {}
T {long-pulse report} -40 2940 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 3300 0 0 {name=xwdn VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 110 3280 0 0 {name=l262 sig_type=std_logic lab=divw}
C {lab_pin.sym} 110 3300 0 0 {name=l263 sig_type=std_logic lab=dnonly}
C {lab_pin.sym} 110 3320 0 0 {name=l264 sig_type=std_logic lab=longb}
C {lab_pin.sym} 290 3300 0 1 {name=l265 sig_type=std_logic lab=widednn}
C {lab_pin.sym} 380 3280 0 1 {name=l266 sig_type=std_logic lab=widedn}
T {dn without up at the end of the short stage on dn, cleared at each detector reset} 0 3370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 3100 0 0 {name=xwup VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 110 3080 0 0 {name=l267 sig_type=std_logic lab=refw}
C {lab_pin.sym} 110 3100 0 0 {name=l268 sig_type=std_logic lab=uponly}
C {lab_pin.sym} 110 3120 0 0 {name=l269 sig_type=std_logic lab=longb}
C {lab_pin.sym} 290 3100 0 1 {name=l270 sig_type=std_logic lab=wideupn}
C {lab_pin.sym} 380 3080 0 1 {name=l271 sig_type=std_logic lab=wideup}
T {up without dn at the end of the short stage on up, cleared at each detector reset} 0 3030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 500 3200 0 0 {name=xwide VDD=vddl VSS=gnd prefix=sg13g2_ }
T {either side in this cycle} 460 3260 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 3200 0 1 {name=l272 sig_type=std_logic lab=wideany}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 3220 0 0 {name=xwrep VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 810 3200 0 0 {name=l273 sig_type=std_logic lab=idle}
C {lab_pin.sym} 810 3220 0 0 {name=l274 sig_type=std_logic lab=wideany}
C {lab_pin.sym} 810 3240 0 0 {name=l275 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 990 3220 0 1 {name=l276 sig_type=std_logic lab=widen}
T {the report of the last cycle, taken as its pulses end, so a short cycle clears it; clr is its only other reset} 760 3280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 3520 0 0 {name=xidle VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 240 3500 0 0 {name=l277 sig_type=std_logic lab=upqn}
C {lab_pin.sym} 240 3540 0 0 {name=l278 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} 360 3520 0 1 {name=l282 sig_type=std_logic lab=idle}
T {rises as the later pulse ends, about 0.3 ns after the reset starts at tt, so a long-pulse flop clocked just before the reset has settled; from the flops' own Q_N, off the pulse path} 160 3580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 3520 0 0 {name=xlongclr VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 540 3500 0 0 {name=l279 sig_type=std_logic lab=idle}
C {lab_pin.sym} 540 3540 0 0 {name=l280 sig_type=std_logic lab=clr}
C {lab_pin.sym} 660 3520 0 1 {name=l281 sig_type=std_logic lab=longb}
T {holds the long-pulse flops clear between pulses, one gate after the report's clock, which is its hold margin} 500 3620 0 0 0.2 0.2 {}
T {wires} 0 3990 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 80 4140 0 0 {name=CW_upq model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 80 4110 0 0 {name=l117 sig_type=std_logic lab=upq}
C {lab_pin.sym} 80 4170 0 0 {name=l118 sig_type=std_logic lab=gnd}
T {15 um of wire} 20 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 4140 0 0 {name=CW_dnq model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 300 4110 0 0 {name=l119 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 300 4170 0 0 {name=l120 sig_type=std_logic lab=gnd}
T {15 um of wire} 240 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 4140 0 0 {name=CW_rsta model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 520 4110 0 0 {name=l121 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 520 4170 0 0 {name=l122 sig_type=std_logic lab=gnd}
T {5 um of wire} 460 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 740 4140 0 0 {name=CW_rstb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 740 4110 0 0 {name=l123 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 740 4170 0 0 {name=l124 sig_type=std_logic lab=gnd}
T {20 um of wire} 680 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 4140 0 0 {name=CW_up model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 4110 0 0 {name=l125 sig_type=std_logic lab=up}
C {lab_pin.sym} 960 4170 0 0 {name=l126 sig_type=std_logic lab=gnd}
T {50 um of wire} 900 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 4140 0 0 {name=CW_dn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 4110 0 0 {name=l127 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1180 4170 0 0 {name=l128 sig_type=std_logic lab=gnd}
T {50 um of wire} 1120 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 4140 0 0 {name=CW_dnonly model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1400 4110 0 0 {name=l129 sig_type=std_logic lab=dnonly}
C {lab_pin.sym} 1400 4170 0 0 {name=l130 sig_type=std_logic lab=gnd}
T {15 um of wire} 1340 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1620 4140 0 0 {name=CW_uponly model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1620 4110 0 0 {name=l131 sig_type=std_logic lab=uponly}
C {lab_pin.sym} 1620 4170 0 0 {name=l132 sig_type=std_logic lab=gnd}
T {15 um of wire} 1560 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 4140 0 0 {name=CW_hx model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1840 4110 0 0 {name=l133 sig_type=std_logic lab=hx}
C {lab_pin.sym} 1840 4170 0 0 {name=l134 sig_type=std_logic lab=gnd}
T {10 um of wire} 1780 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2060 4140 0 0 {name=CW_hr model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2060 4110 0 0 {name=l135 sig_type=std_logic lab=hr}
C {lab_pin.sym} 2060 4170 0 0 {name=l136 sig_type=std_logic lab=gnd}
T {5 um of wire} 2000 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2280 4140 0 0 {name=CW_divd model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2280 4110 0 0 {name=l137 sig_type=std_logic lab=divd}
C {lab_pin.sym} 2280 4170 0 0 {name=l138 sig_type=std_logic lab=gnd}
T {20 um of wire} 2220 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 4140 0 0 {name=CW_matchb model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2500 4110 0 0 {name=l139 sig_type=std_logic lab=matchb}
C {lab_pin.sym} 2500 4170 0 0 {name=l140 sig_type=std_logic lab=gnd}
T {5 um of wire} 2440 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 4340 0 0 {name=CW_hold model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 80 4310 0 0 {name=l141 sig_type=std_logic lab=hold}
C {lab_pin.sym} 80 4370 0 0 {name=l142 sig_type=std_logic lab=gnd}
T {30 um of wire} 20 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 4340 0 0 {name=CW_clrb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 4310 0 0 {name=l143 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 300 4370 0 0 {name=l144 sig_type=std_logic lab=gnd}
T {10 um of wire} 240 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 4340 0 0 {name=CW_tri model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 520 4310 0 0 {name=l145 sig_type=std_logic lab=tri}
C {lab_pin.sym} 520 4370 0 0 {name=l146 sig_type=std_logic lab=gnd}
T {60 um of wire} 460 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 740 4340 0 0 {name=CW_match model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 740 4310 0 0 {name=l147 sig_type=std_logic lab=match}
C {lab_pin.sym} 740 4370 0 0 {name=l148 sig_type=std_logic lab=gnd}
T {10 um of wire} 680 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 4340 0 0 {name=CW_held model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 4310 0 0 {name=l149 sig_type=std_logic lab=held}
C {lab_pin.sym} 960 4370 0 0 {name=l150 sig_type=std_logic lab=gnd}
T {10 um of wire} 900 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 4340 0 0 {name=CW_wdx model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1180 4310 0 0 {name=l151 sig_type=std_logic lab=wdx}
C {lab_pin.sym} 1180 4370 0 0 {name=l152 sig_type=std_logic lab=gnd}
T {10 um of wire} 1120 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 4340 0 0 {name=CW_wdr model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1400 4310 0 0 {name=l153 sig_type=std_logic lab=wdr}
C {lab_pin.sym} 1400 4370 0 0 {name=l154 sig_type=std_logic lab=gnd}
T {5 um of wire} 1340 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1620 4340 0 0 {name=CW_divw model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1620 4310 0 0 {name=l155 sig_type=std_logic lab=divw}
C {lab_pin.sym} 1620 4370 0 0 {name=l156 sig_type=std_logic lab=gnd}
T {20 um of wire} 1560 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 4340 0 0 {name=CW_wux model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1840 4310 0 0 {name=l157 sig_type=std_logic lab=wux}
C {lab_pin.sym} 1840 4370 0 0 {name=l158 sig_type=std_logic lab=gnd}
T {10 um of wire} 1780 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2060 4340 0 0 {name=CW_wur model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2060 4310 0 0 {name=l159 sig_type=std_logic lab=wur}
C {lab_pin.sym} 2060 4370 0 0 {name=l160 sig_type=std_logic lab=gnd}
T {5 um of wire} 2000 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2280 4340 0 0 {name=CW_refw model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2280 4310 0 0 {name=l161 sig_type=std_logic lab=refw}
C {lab_pin.sym} 2280 4370 0 0 {name=l162 sig_type=std_logic lab=gnd}
T {20 um of wire} 2220 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 4340 0 0 {name=CW_wideup model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 4310 0 0 {name=l163 sig_type=std_logic lab=wideup}
C {lab_pin.sym} 2500 4370 0 0 {name=l164 sig_type=std_logic lab=gnd}
T {10 um of wire} 2440 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 4540 0 0 {name=CW_widedn model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 80 4510 0 0 {name=l165 sig_type=std_logic lab=widedn}
C {lab_pin.sym} 80 4570 0 0 {name=l166 sig_type=std_logic lab=gnd}
T {10 um of wire} 20 4635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 4540 0 0 {name=CW_wide model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 300 4510 0 0 {name=l167 sig_type=std_logic lab=wide}
C {lab_pin.sym} 300 4570 0 0 {name=l168 sig_type=std_logic lab=gnd}
T {60 um of wire} 240 4635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 4540 0 0 {name=CW_idle model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 4510 0 0 {name=l169 sig_type=std_logic lab=idle}
C {lab_pin.sym} 520 4570 0 0 {name=l170 sig_type=std_logic lab=gnd}
T {20 um of wire} 460 4635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 740 4540 0 0 {name=CW_longb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 740 4510 0 0 {name=l171 sig_type=std_logic lab=longb}
C {lab_pin.sym} 740 4570 0 0 {name=l172 sig_type=std_logic lab=gnd}
T {20 um of wire} 680 4635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 4540 0 0 {name=CW_wideany model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 4510 0 0 {name=l173 sig_type=std_logic lab=wideany}
C {lab_pin.sym} 960 4570 0 0 {name=l174 sig_type=std_logic lab=gnd}
T {10 um of wire} 900 4635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 4540 0 0 {name=CW_upqn model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1180 4510 0 0 {name=l175 sig_type=std_logic lab=upqn}
C {lab_pin.sym} 1180 4570 0 0 {name=l176 sig_type=std_logic lab=gnd}
T {15 um of wire} 1120 4635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 4540 0 0 {name=CW_dnqn model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1400 4510 0 0 {name=l177 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} 1400 4570 0 0 {name=l178 sig_type=std_logic lab=gnd}
T {15 um of wire} 1340 4635 0 0 0.2 0.2 {}
