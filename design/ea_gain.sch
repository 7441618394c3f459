v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ea_gain: first-stage load and equaliser, class-AB second stage, switched Miller Cc} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD33}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=o1}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=o2}
C {opin.sym} -600 -180 0 0 {name=p5 lab=eo}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=cal_h}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=eq_h}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=ib_s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=o1}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=o1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {load diode; long L: low gm3, low offset share, high ro} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=o2}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=o1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {load mirror} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=ME l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=o1}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=o2}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=eq_h}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {equaliser, small: little charge on o2} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M6 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=eo}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=o2}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {pull-down; current density of M3: eq leaves stage 2 near balance} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M8 l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=x9}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=o1}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {2*i1: pull-up rises with i1 as eo must} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDD33}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=x9}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=x9}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD33}
T {pull-up mirror diode} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M7 l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=VDD33}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=eo}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=x9}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDD33}
T {pull-up 8x M9: 30 uA idle, 79 uA with stage 1 switched} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=VDD33}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=ib_s2}
C {lab_pin.sym} 2780 0 0 0 {name=l31 lab=ib_s2}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VDD33}
T {PTAT 1 uA diode} 2740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MB1 l=2u w=3u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=VDD33}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=x9}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=ib_s2}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD33}
T {3 uA taken from M8: M9 = 2*i1 - 3u, pull-up swings 2.5x} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MSC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=o2}
C {lab_pin.sym} 420 330 0 1 {name=l38 lab=cz}
C {lab_pin.sym} 380 300 0 0 {name=l39 lab=cal_hb}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VSS}
T {S_cc, open in cal; low Ron beside Rz} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MSD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=cz}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l43 lab=cal_h}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {holds Cc's free plate in cal} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RZ w=1u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l45 lab=cz}
C {lab_pin.sym} 1200 330 0 1 {name=l46 lab=cm}
T {31 kohm: LHP zero near p2 = gm6/CL} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l47 lab=cm}
C {lab_pin.sym} 1600 330 0 1 {name=l48 lab=eo}
T {0.15 pF: regulator crossover 2.2 to 3.3 MHz at 0.1 mA, with the speed-up capacitor in bg_core and the rise detector} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MPIC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l49 lab=VDD33}
C {lab_pin.sym} 2020 330 0 1 {name=l50 lab=cal_hb}
C {lab_pin.sym} 1980 300 0 0 {name=l51 lab=cal_h}
C {lab_pin.sym} 2020 300 0 1 {name=l52 lab=VDD33}
T {local complement} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MNIC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l53 lab=cal_hb}
C {lab_pin.sym} 2420 330 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2380 300 0 0 {name=l55 lab=cal_h}
C {lab_pin.sym} 2420 300 0 1 {name=l56 lab=VSS}
T {local complement} 2340 350 0 0 0.2 0.2 {}
C {capa.sym} 2800 300 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 270 0 1 {name=l57 lab=x9}
C {lab_pin.sym} 2800 330 0 1 {name=l58 lab=VSS}
T {wire} 2740 350 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 1 {name=l59 lab=cz}
C {lab_pin.sym} 0 630 0 1 {name=l60 lab=VSS}
T {wire} -60 650 0 0 0.2 0.2 {}
C {capa.sym} 400 600 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 570 0 1 {name=l61 lab=eo}
C {lab_pin.sym} 400 630 0 1 {name=l62 lab=VSS}
T {wire} 340 650 0 0 0.2 0.2 {}
T {anti-windup: o2 held near o1 - 0.4 V (hand estimate) while stage 1 is saturated; release peak after a short 1.272 to 1.228 V at slow_cold (overload, ea_input extracted)} 800 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MCB l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l63 lab=VDD33}
C {lab_pin.sym} 780 600 0 0 {name=l64 lab=ib_s2}
C {lab_pin.sym} 820 630 0 1 {name=l65 lab=vc}
C {lab_pin.sym} 820 600 0 1 {name=l66 lab=VDD33}
T {1/10 of MB: 0.1 uA} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MCD l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l67 lab=vc}
C {lab_pin.sym} 1180 600 0 0 {name=l68 lab=vc}
C {lab_pin.sym} 1220 630 0 1 {name=l69 lab=vr}
C {lab_pin.sym} 1220 600 0 1 {name=l70 lab=VSS}
T {shift: equal to MCL} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MCR l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l71 lab=vr}
C {lab_pin.sym} 1580 600 0 0 {name=l72 lab=vr}
C {lab_pin.sym} 1620 630 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l74 lab=VSS}
T {o1 replica at 1/300 of M3's density: vr sits about 0.2 V below o1} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MCL l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l75 lab=VDD33}
C {lab_pin.sym} 1980 600 0 0 {name=l76 lab=vc}
C {lab_pin.sym} 2020 630 0 1 {name=l77 lab=o2}
C {lab_pin.sym} 2020 600 0 1 {name=l78 lab=VSS}
T {clamp follower: about 0.3 nA at balance by hand, so little load on o2; microamperes once o2 falls 0.2 V below vr} 1940 650 0 0 0.2 0.2 {}
