v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_stage} -560 -620 0 0 0.6 0.6 {}
C {iopin.sym} -540 -460 0 0 {name=p1 lab=VDD33}
C {iopin.sym} -540 -430 0 0 {name=p2 lab=VSS}
C {ipin.sym} -540 -400 0 0 {name=p3 lab=vg}
C {iopin.sym} -540 -370 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -540 -340 0 0 {name=p5 lab=ib_out}
C {opin.sym} -540 -310 0 0 {name=p6 lab=st_en}

T {follower: 75 x 20u fingers, small VGS step from 1 to 10 mA, and 0.3 V left for stage 2 at 3.0 V} 0 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -440 0 0 {name=MN l=0.45u w=1500u ng=75 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=VDD33}
C {lab_pin.sym} -20 -440 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 -410 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 -440 0 1 {name=l4 lab=VSS}
T {sink: 25 x 20u, 50 times MP2} 0 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MP l=0.45u w=500u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=VOUT}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=vgp}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=VOUT}

T {class-AB shift: 1/50 replicas of MN and MP, 1 uA, so 50 uA quiescent} 300 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -440 0 0 {name=MN2 l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l9 lab=vg}
C {lab_pin.sym} 280 -440 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 320 -410 0 1 {name=l11 lab=x}
C {lab_pin.sym} 320 -440 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -320 0 0 {name=MP2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -350 0 1 {name=l13 lab=x}
C {lab_pin.sym} 280 -320 0 0 {name=l14 lab=vgp}
C {lab_pin.sym} 320 -290 0 1 {name=l15 lab=vgp}
C {lab_pin.sym} 320 -320 0 1 {name=l16 lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l17 lab=vgp}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 320 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l20 lab=VSS}

T {bias: 1 uA in from ptat_bias, turned into an nmos reference} 600 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -440 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l21 lab=VDD33}
C {lab_pin.sym} 580 -440 0 0 {name=l22 lab=ib_out}
C {lab_pin.sym} 620 -410 0 1 {name=l23 lab=ib_out}
C {lab_pin.sym} 620 -440 0 1 {name=l24 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -440 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=l25 lab=VDD33}
C {lab_pin.sym} 780 -440 0 0 {name=l26 lab=ib_out}
C {lab_pin.sym} 820 -410 0 1 {name=l27 lab=nb}
C {lab_pin.sym} 820 -440 0 1 {name=l28 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -320 0 0 {name=MB3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -350 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 780 -320 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 820 -290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 -320 0 1 {name=l32 lab=VSS}

T {current limit: replica 1/500 of MN, mirrored 1/20 against 3.5 times MLN: 20.2 mA (slow_cold), 26.3 (tt), 30.9 (slow_hot), 32.7 mA (fast_hot) in overload, ea_input extracted} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MLS l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l33 lab=ns}
C {lab_pin.sym} -20 -40 0 0 {name=l34 lab=vg}
C {lab_pin.sym} 20 -10 0 1 {name=l35 lab=VOUT}
C {lab_pin.sym} 20 -40 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -40 0 0 {name=MLP1 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l37 lab=VDD33}
C {lab_pin.sym} 180 -40 0 0 {name=l38 lab=ns}
C {lab_pin.sym} 220 -10 0 1 {name=l39 lab=ns}
C {lab_pin.sym} 220 -40 0 1 {name=l40 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -40 0 0 {name=MLP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l41 lab=VDD33}
C {lab_pin.sym} 380 -40 0 0 {name=l42 lab=ns}
C {lab_pin.sym} 420 -10 0 1 {name=l43 lab=lim}
C {lab_pin.sym} 420 -40 0 1 {name=l44 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MLR l=2u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l45 lab=lim}
C {lab_pin.sym} 380 80 0 0 {name=l46 lab=nbl}
C {lab_pin.sym} 420 110 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 420 80 0 1 {name=l48 lab=VSS}
T {limit reference: 0.3 uA PTAT plus VGS/R, which falls with temperature and rises in slow silicon} 900 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -40 0 0 {name=MLB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l101 lab=VDD33}
C {lab_pin.sym} 880 -40 0 0 {name=l102 lab=ib_out}
C {lab_pin.sym} 920 -10 0 1 {name=l103 lab=ly}
C {lab_pin.sym} 920 -40 0 1 {name=l104 lab=VDD33}
T {1/2 of MB1} 860 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 80 0 0 {name=MLV1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 50 0 1 {name=l105 lab=ly}
C {lab_pin.sym} 880 80 0 0 {name=l106 lab=lx}
C {lab_pin.sym} 920 110 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l108 lab=VSS}
T {VGS at 0.5 uA} 860 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 80 0 0 {name=MLV2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l109 lab=lz}
C {lab_pin.sym} 1080 80 0 0 {name=l110 lab=ly}
C {lab_pin.sym} 1120 110 0 1 {name=l111 lab=lx}
C {lab_pin.sym} 1120 80 0 1 {name=l112 lab=VSS}
T {holds lx at that VGS} 1060 130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1300 80 0 0 {name=RLV w=0.5e-6 l=1700u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 50 0 1 {name=l113 lab=lx}
C {lab_pin.sym} 1300 110 0 1 {name=l114 lab=VSS}
T {880 k: 0.77 uA at tt} 1260 130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 80 0 0 {name=CLV model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 50 0 1 {name=l115 lab=ly}
C {lab_pin.sym} 1500 110 0 1 {name=l116 lab=VSS}
T {0.38 pF: the VGS/R loop settles in 2 us without ringing} 1460 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -40 0 0 {name=MLQ1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=l117 lab=VDD33}
C {lab_pin.sym} 1080 -40 0 0 {name=l118 lab=lz}
C {lab_pin.sym} 1120 -10 0 1 {name=l119 lab=lz}
C {lab_pin.sym} 1120 -40 0 1 {name=l120 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -40 0 0 {name=MLQ2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 1 {name=l121 lab=VDD33}
C {lab_pin.sym} 1680 -40 0 0 {name=l122 lab=lz}
C {lab_pin.sym} 1720 -10 0 1 {name=l123 lab=nbl}
C {lab_pin.sym} 1720 -40 0 1 {name=l124 lab=VDD33}
T {VGS/R copied} 1660 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -40 0 0 {name=MLB2 l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -70 0 1 {name=l125 lab=VDD33}
C {lab_pin.sym} 1880 -40 0 0 {name=l126 lab=ib_out}
C {lab_pin.sym} 1920 -10 0 1 {name=l127 lab=nbl}
C {lab_pin.sym} 1920 -40 0 1 {name=l128 lab=VDD33}
T {PTAT 0.3 uA} 1860 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 80 0 0 {name=MLN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 50 0 1 {name=l129 lab=nbl}
C {lab_pin.sym} 1880 80 0 0 {name=l130 lab=nbl}
C {lab_pin.sym} 1920 110 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1920 80 0 1 {name=l132 lab=VSS}
T {reference diode, 1.07 uA at tt; MLR is 3.5 times it} 1860 130 0 0 0.25 0.25 {}
T {pulls vg down past the limit} 560 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 80 0 0 {name=MLD l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l49 lab=vg}
C {lab_pin.sym} 580 80 0 0 {name=l50 lab=lim}
C {lab_pin.sym} 620 110 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 620 80 0 1 {name=l52 lab=VSS}

T {VOUT detector: st_en high while VOUT is below 0.60 to 0.83 V (fast_hot to slow_cold)} 0 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MDP l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l53 lab=VDD33}
C {lab_pin.sym} -20 280 0 0 {name=l54 lab=ib_out}
C {lab_pin.sym} 20 310 0 1 {name=l55 lab=dn}
C {lab_pin.sym} 20 280 0 1 {name=l56 lab=VDD33}
T {long device: trips near one threshold plus 0.2 V} 60 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MD1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l57 lab=dn}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=VOUT}
C {lab_pin.sym} 20 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 280 0 0 {name=MDI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l65 lab=VDD33}
C {lab_pin.sym} 180 280 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 220 310 0 1 {name=l67 lab=dnb}
C {lab_pin.sym} 220 280 0 1 {name=l68 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 380 0 0 {name=MDI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l69 lab=dnb}
C {lab_pin.sym} 180 380 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 220 410 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 220 380 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 280 0 0 {name=MDI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l73 lab=VDD33}
C {lab_pin.sym} 380 280 0 0 {name=l74 lab=dnb}
C {lab_pin.sym} 420 310 0 1 {name=l75 lab=st_en}
C {lab_pin.sym} 420 280 0 1 {name=l76 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 380 0 0 {name=MDI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 1 {name=l77 lab=st_en}
C {lab_pin.sym} 380 380 0 0 {name=l78 lab=dnb}
C {lab_pin.sym} 420 410 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 380 0 1 {name=l80 lab=VSS}

T {wire} 800 200 0 0 0.25 0.25 {}
C {capa.sym} 800 260 0 0 {name=C1 value=50f}
C {lab_pin.sym} 800 230 0 1 {name=l81 lab=vg}
C {lab_pin.sym} 800 290 0 1 {name=l82 lab=VSS}
C {capa.sym} 900 260 0 0 {name=C2 value=50f}
C {lab_pin.sym} 900 230 0 1 {name=l83 lab=VOUT}
C {lab_pin.sym} 900 290 0 1 {name=l84 lab=VSS}
C {capa.sym} 1000 260 0 0 {name=C3 value=20f}
C {lab_pin.sym} 1000 230 0 1 {name=l85 lab=vgp}
C {lab_pin.sym} 1000 290 0 1 {name=l86 lab=VSS}
T {VOUT-rise detector: CD lifts gd on a fast rise, MDD pulls vg down 80 times the injected current} 0 500 0 0 0.25 0.25 {}
T {so vg cannot ride up with VOUT on an overload release, and a load release is met early} 0 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 620 0 0 {name=CD model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 0 590 0 1 {name=l87 lab=VOUT}
C {lab_pin.sym} 0 650 0 1 {name=l88 lab=gd}
T {4.7 pF: 9.4 pF held gd below threshold longer after a short and raised the release peak (overload, slow_cold)} 60 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MDB l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l89 lab=VDD33}
C {lab_pin.sym} 180 600 0 0 {name=l90 lab=ib_out}
C {lab_pin.sym} 220 630 0 1 {name=l91 lab=gd}
C {lab_pin.sym} 220 600 0 1 {name=l92 lab=VDD33}
T {1/16 of MB1: 60 nA keeps gd at threshold} 160 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 640 0 0 {name=MDR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l93 lab=gd}
C {lab_pin.sym} 380 640 0 0 {name=l94 lab=gd}
C {lab_pin.sym} 420 670 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 640 0 1 {name=l96 lab=VSS}
T {diode} 400 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 640 0 0 {name=MDD l=1u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l97 lab=vg}
C {lab_pin.sym} 580 640 0 0 {name=l98 lab=gd}
C {lab_pin.sym} 620 670 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 620 640 0 1 {name=l100 lab=VSS}
T {80 x MDR: 30 mV off the release peak at slow_cold against 40 x, before the anti-windup in ea_gain (overload, ea_input extracted)} 600 690 0 0 0.25 0.25 {}
