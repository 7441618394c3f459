v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cal_switch} -560 -620 0 0 0.6 0.6 {}
C {iopin.sym} -540 -460 0 0 {name=p1 lab=VDD33}
C {iopin.sym} -540 -430 0 0 {name=p2 lab=VSS}
C {ipin.sym} -540 -400 0 0 {name=p3 lab=en_h}
C {ipin.sym} -540 -370 0 0 {name=p4 lab=cal_h}
C {ipin.sym} -540 -340 0 0 {name=p5 lab=park_h}
C {ipin.sym} -540 -310 0 0 {name=p6 lab=a}
C {ipin.sym} -540 -280 0 0 {name=p7 lab=b}
C {ipin.sym} -540 -250 0 0 {name=p8 lab=vcm}
C {opin.sym} -540 -220 0 0 {name=p9 lab=inp}
C {opin.sym} -540 -190 0 0 {name=p10 lab=inn}
C {iopin.sym} -540 -160 0 0 {name=p11 lab=eo}
C {iopin.sym} -540 -130 0 0 {name=p12 lab=vg}

T {input switches: nodes sit below 0.5 V, so nmos alone; small for little charge} 0 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -480 0 0 {name=MSA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=cal_hb}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -480 0 0 {name=MSB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -510 0 1 {name=l5 lab=b}
C {lab_pin.sym} 180 -480 0 0 {name=l6 lab=cal_hb}
C {lab_pin.sym} 220 -450 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 220 -480 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -480 0 0 {name=MCA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l9 lab=vcm}
C {lab_pin.sym} 380 -480 0 0 {name=l10 lab=cal_h}
C {lab_pin.sym} 420 -450 0 1 {name=l11 lab=inn}
C {lab_pin.sym} 420 -480 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -480 0 0 {name=MCB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l13 lab=vcm}
C {lab_pin.sym} 580 -480 0 0 {name=l14 lab=cal_h}
C {lab_pin.sym} 620 -450 0 1 {name=l15 lab=inp}
C {lab_pin.sym} 620 -480 0 1 {name=l16 lab=VSS}

T {local complements} 0 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l17 lab=VDD33}
C {lab_pin.sym} -20 -320 0 0 {name=l18 lab=cal_h}
C {lab_pin.sym} 20 -290 0 1 {name=l19 lab=cal_hb}
C {lab_pin.sym} 20 -320 0 1 {name=l20 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -220 0 0 {name=MI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l21 lab=cal_hb}
C {lab_pin.sym} -20 -220 0 0 {name=l22 lab=cal_h}
C {lab_pin.sym} 20 -190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -220 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -320 0 0 {name=MI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -350 0 1 {name=l25 lab=VDD33}
C {lab_pin.sym} 180 -320 0 0 {name=l26 lab=park_h}
C {lab_pin.sym} 220 -290 0 1 {name=l27 lab=park_hb}
C {lab_pin.sym} 220 -320 0 1 {name=l28 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -220 0 0 {name=MI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -250 0 1 {name=l29 lab=park_hb}
C {lab_pin.sym} 180 -220 0 0 {name=l30 lab=park_h}
C {lab_pin.sym} 220 -190 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 -220 0 1 {name=l32 lab=VSS}

T {vgpark = NAND3(en_h, cal_hb, park_hb): vg held low unless regulating} 400 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -320 0 0 {name=MG1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -350 0 1 {name=l33 lab=VDD33}
C {lab_pin.sym} 380 -320 0 0 {name=l34 lab=en_h}
C {lab_pin.sym} 420 -290 0 1 {name=l35 lab=vgpark}
C {lab_pin.sym} 420 -320 0 1 {name=l36 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -320 0 0 {name=MG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -350 0 1 {name=l37 lab=VDD33}
C {lab_pin.sym} 580 -320 0 0 {name=l38 lab=cal_hb}
C {lab_pin.sym} 620 -290 0 1 {name=l39 lab=vgpark}
C {lab_pin.sym} 620 -320 0 1 {name=l40 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -320 0 0 {name=MG3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -350 0 1 {name=l41 lab=VDD33}
C {lab_pin.sym} 780 -320 0 0 {name=l42 lab=park_hb}
C {lab_pin.sym} 820 -290 0 1 {name=l43 lab=vgpark}
C {lab_pin.sym} 820 -320 0 1 {name=l44 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MG4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l45 lab=vgpark}
C {lab_pin.sym} 380 -200 0 0 {name=l46 lab=en_h}
C {lab_pin.sym} 420 -170 0 1 {name=l47 lab=g1}
C {lab_pin.sym} 420 -200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MG5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l49 lab=g1}
C {lab_pin.sym} 380 -100 0 0 {name=l50 lab=cal_hb}
C {lab_pin.sym} 420 -70 0 1 {name=l51 lab=g2}
C {lab_pin.sym} 420 -100 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MG6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l53 lab=g2}
C {lab_pin.sym} 380 0 0 0 {name=l54 lab=park_hb}
C {lab_pin.sym} 420 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -160 0 0 {name=MG7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l57 lab=VDD33}
C {lab_pin.sym} 580 -160 0 0 {name=l58 lab=vgpark}
C {lab_pin.sym} 620 -130 0 1 {name=l59 lab=sgon}
C {lab_pin.sym} 620 -160 0 1 {name=l60 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=MG8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l61 lab=sgon}
C {lab_pin.sym} 580 -60 0 0 {name=l62 lab=vgpark}
C {lab_pin.sym} 620 -30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 -60 0 1 {name=l64 lab=VSS}

T {eopark = NOT(en_h AND (park_hb OR cal_h)): eo stays free as the comparator output in CAL} 0 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=ME1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l65 lab=VDD33}
C {lab_pin.sym} -20 160 0 0 {name=l66 lab=en_h}
C {lab_pin.sym} 20 190 0 1 {name=l67 lab=eopark}
C {lab_pin.sym} 20 160 0 1 {name=l68 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 160 0 0 {name=ME2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l69 lab=VDD33}
C {lab_pin.sym} 180 160 0 0 {name=l70 lab=park_hb}
C {lab_pin.sym} 220 190 0 1 {name=l71 lab=e1}
C {lab_pin.sym} 220 160 0 1 {name=l72 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=ME3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l73 lab=e1}
C {lab_pin.sym} 180 260 0 0 {name=l74 lab=cal_h}
C {lab_pin.sym} 220 290 0 1 {name=l75 lab=eopark}
C {lab_pin.sym} 220 260 0 1 {name=l76 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=ME4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l77 lab=eopark}
C {lab_pin.sym} 380 160 0 0 {name=l78 lab=en_h}
C {lab_pin.sym} 420 190 0 1 {name=l79 lab=e2}
C {lab_pin.sym} 420 160 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=ME5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l81 lab=e2}
C {lab_pin.sym} 380 260 0 0 {name=l82 lab=park_hb}
C {lab_pin.sym} 420 290 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=ME6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l85 lab=e2}
C {lab_pin.sym} 580 260 0 0 {name=l86 lab=cal_h}
C {lab_pin.sym} 620 290 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 620 260 0 1 {name=l88 lab=VSS}

T {S_g: transmission gate, eo swings to 2.7 V; 2 kohm against about 2 pF of gate} 0 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MSG1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l89 lab=eo}
C {lab_pin.sym} -20 440 0 0 {name=l90 lab=sgon}
C {lab_pin.sym} 20 470 0 1 {name=l91 lab=vg}
C {lab_pin.sym} 20 440 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 440 0 0 {name=MSG2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l93 lab=eo}
C {lab_pin.sym} 180 440 0 0 {name=l94 lab=vgpark}
C {lab_pin.sym} 220 470 0 1 {name=l95 lab=vg}
C {lab_pin.sym} 220 440 0 1 {name=l96 lab=VDD33}

T {parks} 400 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 440 0 0 {name=MPV l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l97 lab=vg}
C {lab_pin.sym} 380 440 0 0 {name=l98 lab=vgpark}
C {lab_pin.sym} 420 470 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 420 440 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 440 0 0 {name=MPE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l101 lab=eo}
C {lab_pin.sym} 580 440 0 0 {name=l102 lab=eopark}
C {lab_pin.sym} 620 470 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 620 440 0 1 {name=l104 lab=VSS}

T {wire} 800 360 0 0 0.25 0.25 {}
C {capa.sym} 800 420 0 0 {name=C1 value=10f}
C {lab_pin.sym} 800 390 0 1 {name=l105 lab=inp}
C {lab_pin.sym} 800 450 0 1 {name=l106 lab=VSS}
C {capa.sym} 900 420 0 0 {name=C2 value=10f}
C {lab_pin.sym} 900 390 0 1 {name=l107 lab=inn}
C {lab_pin.sym} 900 450 0 1 {name=l108 lab=VSS}
C {capa.sym} 1000 420 0 0 {name=C3 value=20f}
C {lab_pin.sym} 1000 390 0 1 {name=l109 lab=eo}
C {lab_pin.sym} 1000 450 0 1 {name=l110 lab=VSS}
