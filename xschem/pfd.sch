v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vddl}
C {iopin.sym} -400 40 0 1 {name=p2 lab=gnd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=div}
C {ipin.sym} -400 160 0 0 {name=p5 lab=arm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=clr}
C {ipin.sym} -400 240 0 0 {name=p7 lab=off}
C {opin.sym} -400 280 0 0 {name=p8 lab=up}
C {opin.sym} -400 320 0 0 {name=p9 lab=dn}
C {opin.sym} -400 360 0 0 {name=p10 lab=tri}
C {opin.sym} -400 400 0 0 {name=p11 lab=hold}
C {opin.sym} -400 440 0 0 {name=p12 lab=wide}
T {detector flops} 0 -210 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 120 -60 0 0 {name=xup VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 30 -80 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 30 -60 0 0 {name=l2 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 30 -40 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 210 -80 0 1 {name=l4 sig_type=std_logic lab=upq}
C {lab_pin.sym} 210 -60 0 1 {name=l5 sig_type=std_logic lab=upqn}
T {set on ref} 60 10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 640 -60 0 0 {name=xdn VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 550 -80 0 0 {name=l6 sig_type=std_logic lab=div}
C {lab_pin.sym} 550 -60 0 0 {name=l7 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 550 -40 0 0 {name=l8 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 730 -80 0 1 {name=l9 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 730 -60 0 1 {name=l10 sig_type=std_logic lab=dnqn}
T {set on div} 580 10 0 0 0.2 0.2 {}
T {reset path} 0 250 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 140 400 0 0 {name=xrst VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 360 0 0 {name=l11 sig_type=std_logic lab=upq}
C {lab_pin.sym} 60 400 0 0 {name=l12 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 60 440 0 0 {name=l13 sig_type=std_logic lab=clr}
C {lab_pin.sym} 220 400 0 1 {name=l14 sig_type=std_logic lab=rsta}
T {both set, or clr, so clr clears up and dn too} 80 470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 640 400 0 0 {name=xrdly VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 600 400 0 0 {name=l15 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 680 400 0 1 {name=l16 sig_type=std_logic lab=rstb}
T {with the gate near 190 ps at tt, both pulses reach full swing, no dead zone} 580 470 0 0 0.2 0.2 {}
T {output buffers} 0 710 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 120 860 0 0 {name=xbup VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 80 860 0 0 {name=l17 sig_type=std_logic lab=upq}
C {lab_pin.sym} 160 860 0 1 {name=l18 sig_type=std_logic lab=up}
T {drives the level shifter} 60 930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 640 860 0 0 {name=xbdn VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 600 860 0 0 {name=l19 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 680 860 0 1 {name=l20 sig_type=std_logic lab=dn}
T {drives the level shifter} 580 930 0 0 0.2 0.2 {}
T {edge order} 0 1170 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 120 1320 0 0 {name=xdnonly VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 1300 0 0 {name=l21 sig_type=std_logic lab=upq}
C {lab_pin.sym} 60 1340 0 0 {name=l22 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 180 1320 0 1 {name=l23 sig_type=std_logic lab=dnonly}
T {dn without up: the divided edge came and the reference edge has not, from the flops ahead of the buffers} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 640 1320 0 0 {name=xuponly VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 580 1300 0 0 {name=l24 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 580 1340 0 0 {name=l25 sig_type=std_logic lab=upq}
C {lab_pin.sym} 700 1320 0 1 {name=l26 sig_type=std_logic lab=uponly}
T {up without dn, the mirror, so upq and dnq carry equal loads} 580 1390 0 0 0.2 0.2 {}
T {hold delay stage, started by the divided edge through the dn flop and its buffer} 0 1630 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1780 0 0 {name=MPH
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 1810 0 1 {name=l27 sig_type=std_logic lab=hx}
C {lab_pin.sym} 60 1780 0 0 {name=l28 sig_type=std_logic lab=dn}
C {lab_pin.sym} 100 1750 0 1 {name=l29 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 1780 0 1 {name=l30 sig_type=std_logic lab=vddl}
T {precharge while dn is low, about 7 ns of each cycle in lock} 20 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1780 0 0 {name=MNH
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1750 0 1 {name=l31 sig_type=std_logic lab=hr}
C {lab_pin.sym} 480 1780 0 0 {name=l32 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 1810 0 1 {name=l33 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 1780 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {discharge switch, wide so that rh sets the delay} 440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 1780 0 0 {name=RH
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 1750 0 0 {name=l35 sig_type=std_logic lab=hx}
C {lab_pin.sym} 920 1810 0 0 {name=l36 sig_type=std_logic lab=hr}
T {10.4 kohm, 9.2 at ff and 11.5 at ss} 860 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 1780 0 0 {name=CH
model=cap_cmim
w=9.3u
l=9.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1340 1750 0 0 {name=l37 sig_type=std_logic lab=hx}
C {lab_pin.sym} 1340 1810 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {0.13 pF, rc 1.36 ns at tt, 1.10 at ff and 1.67 at ss} 1280 1850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1760 1780 0 0 {name=xhinv VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1720 1780 0 0 {name=l39 sig_type=std_logic lab=hx}
C {lab_pin.sym} 1800 1780 0 1 {name=l40 sig_type=std_logic lab=divd}
T {trips near vddl/2, one stage, as each stage after the slow ramp adds its delay} 1700 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1780 0 0 {name=MNHX
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 1750 0 1 {name=l41 sig_type=std_logic lab=hx}
C {lab_pin.sym} 2160 1780 0 0 {name=l42 sig_type=std_logic lab=divd}
C {lab_pin.sym} 2200 1810 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2200 1780 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {regenerative, pulls hx down once divd starts to rise, so the slow ramp gives a sharp edge; mph overrides it} 2120 1850 0 0 0.2 0.2 {}
T {hold flop} 0 2090 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 2240 0 0 {name=xmatchb VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 80 2240 0 0 {name=l45 sig_type=std_logic lab=match}
C {lab_pin.sym} 160 2240 0 1 {name=l46 sig_type=std_logic lab=matchb}
T {clock of the hold flop} 60 2310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 640 2240 0 0 {name=xhf VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 550 2220 0 0 {name=l47 sig_type=std_logic lab=matchb}
C {lab_pin.sym} 550 2240 0 0 {name=l48 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 550 2260 0 0 {name=l49 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 730 2220 0 1 {name=l50 sig_type=std_logic lab=hold}
C {lab_pin.sym} 730 2240 0 1 {name=l51 sig_type=std_logic lab=holdn}
T {clocked only by the match, so the hold and the pump judge the same instant, held until clr, its only reset} 580 2310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1160 2240 0 0 {name=xclr VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1120 2240 0 0 {name=l52 sig_type=std_logic lab=clr}
C {lab_pin.sym} 1200 2240 0 1 {name=l53 sig_type=std_logic lab=clrb}
T {clr is active high} 1100 2310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1680 2240 0 0 {name=xmatch VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1620 2200 0 0 {name=l54 sig_type=std_logic lab=divd}
C {lab_pin.sym} 1620 2240 0 0 {name=l55 sig_type=std_logic lab=dnonly}
C {lab_pin.sym} 1620 2280 0 0 {name=l56 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1740 2240 0 1 {name=l57 sig_type=std_logic lab=match}
T {low from the end of the stage while dn is high without up} 1620 2310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2200 2240 0 0 {name=xheld VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 2140 2220 0 0 {name=l58 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2140 2260 0 0 {name=l59 sig_type=std_logic lab=off}
C {lab_pin.sym} 2260 2240 0 1 {name=l60 sig_type=std_logic lab=held}
T {low while the hold or off is set} 2140 2310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2720 2240 0 0 {name=xtri VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 2660 2220 0 0 {name=l61 sig_type=std_logic lab=held}
C {lab_pin.sym} 2660 2260 0 0 {name=l62 sig_type=std_logic lab=match}
C {lab_pin.sym} 2780 2240 0 1 {name=l63 sig_type=std_logic lab=tri}
T {tri is hold, off or the match, so the pump stops without waiting for the hold flop, double drive for the pump's fast path} 2660 2310 0 0 0.2 0.2 {}
T {long-pulse stages, each started by its own flop} 0 2550 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2700 0 0 {name=MPWD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 2730 0 1 {name=l64 sig_type=std_logic lab=wdx}
C {lab_pin.sym} 60 2700 0 0 {name=l65 sig_type=std_logic lab=dn}
C {lab_pin.sym} 100 2670 0 1 {name=l66 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 2700 0 1 {name=l67 sig_type=std_logic lab=vddl}
T {precharge while dn is low} 20 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2700 0 0 {name=MNWD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 2670 0 1 {name=l68 sig_type=std_logic lab=wdr}
C {lab_pin.sym} 480 2700 0 0 {name=l69 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 2730 0 1 {name=l70 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 2700 0 1 {name=l71 sig_type=std_logic lab=gnd}
T {discharge switch, as mnh} 440 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 2700 0 0 {name=RWD
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 2670 0 0 {name=l72 sig_type=std_logic lab=wdx}
C {lab_pin.sym} 920 2730 0 0 {name=l73 sig_type=std_logic lab=wdr}
T {as rh, so the bound tracks the hold over corners} 860 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 2700 0 0 {name=CWD
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1340 2670 0 0 {name=l74 sig_type=std_logic lab=wdx}
C {lab_pin.sym} 1340 2730 0 0 {name=l75 sig_type=std_logic lab=gnd}
T {54 fF, bound near 0.7 ns of lag at tt} 1280 2770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1760 2700 0 0 {name=xwdinv VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1720 2700 0 0 {name=l76 sig_type=std_logic lab=wdx}
C {lab_pin.sym} 1800 2700 0 1 {name=l77 sig_type=std_logic lab=wdxb}
T {trips near vddl/2} 1700 2770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2180 2700 0 0 {name=xwdbuf VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 2140 2700 0 0 {name=l78 sig_type=std_logic lab=wdxb}
C {lab_pin.sym} 2220 2700 0 1 {name=l79 sig_type=std_logic lab=divw}
T {sharpens the edge} 2120 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2960 0 0 {name=MPWU
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 2990 0 1 {name=l80 sig_type=std_logic lab=wux}
C {lab_pin.sym} 60 2960 0 0 {name=l81 sig_type=std_logic lab=up}
C {lab_pin.sym} 100 2930 0 1 {name=l82 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 2960 0 1 {name=l83 sig_type=std_logic lab=vddl}
T {as mpwd, on up} 20 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2960 0 0 {name=MNWU
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 2930 0 1 {name=l84 sig_type=std_logic lab=wur}
C {lab_pin.sym} 480 2960 0 0 {name=l85 sig_type=std_logic lab=up}
C {lab_pin.sym} 520 2990 0 1 {name=l86 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 2960 0 1 {name=l87 sig_type=std_logic lab=gnd}
T {as mnwd} 440 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 2960 0 0 {name=RWU
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 2930 0 0 {name=l88 sig_type=std_logic lab=wux}
C {lab_pin.sym} 920 2990 0 0 {name=l89 sig_type=std_logic lab=wur}
T {as rwd} 860 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 2960 0 0 {name=CWU
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1340 2930 0 0 {name=l90 sig_type=std_logic lab=wux}
C {lab_pin.sym} 1340 2990 0 0 {name=l91 sig_type=std_logic lab=gnd}
T {as cwd} 1280 3030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1760 2960 0 0 {name=xwuinv VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1720 2960 0 0 {name=l92 sig_type=std_logic lab=wux}
C {lab_pin.sym} 1800 2960 0 1 {name=l93 sig_type=std_logic lab=wuxb}
T {as xwdinv} 1700 3030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2180 2960 0 0 {name=xwubuf VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 2140 2960 0 0 {name=l94 sig_type=std_logic lab=wuxb}
C {lab_pin.sym} 2220 2960 0 1 {name=l95 sig_type=std_logic lab=refw}
T {as xwdbuf} 2120 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 3220 0 0 {name=MPDU
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 3250 0 1 {name=l96 sig_type=std_logic lab=updummy}
C {lab_pin.sym} 60 3220 0 0 {name=l97 sig_type=std_logic lab=up}
C {lab_pin.sym} 100 3190 0 1 {name=l98 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 3220 0 1 {name=l99 sig_type=std_logic lab=vddl}
T {dummy, loads up as mph loads dn} 20 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3220 0 0 {name=MNDU
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 3190 0 1 {name=l100 sig_type=std_logic lab=updummy}
C {lab_pin.sym} 480 3220 0 0 {name=l101 sig_type=std_logic lab=up}
C {lab_pin.sym} 520 3250 0 1 {name=l102 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 3220 0 1 {name=l103 sig_type=std_logic lab=gnd}
T {dummy, loads up as mnh loads dn} 440 3290 0 0 0.2 0.2 {}
T {long-pulse report} 0 3530 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 120 3680 0 0 {name=xwdn VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 30 3660 0 0 {name=l104 sig_type=std_logic lab=divw}
C {lab_pin.sym} 30 3680 0 0 {name=l105 sig_type=std_logic lab=dnonly}
C {lab_pin.sym} 30 3700 0 0 {name=l106 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 210 3660 0 1 {name=l107 sig_type=std_logic lab=widedn}
C {lab_pin.sym} 210 3680 0 1 {name=l108 sig_type=std_logic lab=widednn}
T {dn without up at the end of the short stage on dn, cleared by clr} 60 3750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 640 3680 0 0 {name=xwup VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 550 3660 0 0 {name=l109 sig_type=std_logic lab=refw}
C {lab_pin.sym} 550 3680 0 0 {name=l110 sig_type=std_logic lab=uponly}
C {lab_pin.sym} 550 3700 0 0 {name=l111 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 730 3660 0 1 {name=l112 sig_type=std_logic lab=wideup}
C {lab_pin.sym} 730 3680 0 1 {name=l113 sig_type=std_logic lab=wideupn}
T {up without dn at the end of the short stage on up, cleared by clr} 580 3750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1160 3680 0 0 {name=xwide VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1100 3660 0 0 {name=l114 sig_type=std_logic lab=wideup}
C {lab_pin.sym} 1100 3700 0 0 {name=l115 sig_type=std_logic lab=widedn}
C {lab_pin.sym} 1220 3680 0 1 {name=l116 sig_type=std_logic lab=wide}
T {either side, to the logic} 1100 3750 0 0 0.2 0.2 {}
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
