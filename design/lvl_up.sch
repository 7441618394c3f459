v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvl_up: 1.2 V logic to 0/VDD33; out low while VDD12 is absent} -300 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD33}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD12}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=in}
C {opin.sym} -300 -180 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD12}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD12}
T {M1: input inverter, drives M4 only} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {M2: input inverter, drives M4 only} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {M3: pull-down: 1.08 V of gate at ss -40 C must beat M5 by 4x or more} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {M4: pull-down, as M3} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=y}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=VDD33}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD33}
T {M5: latch pull-up: long and narrow, weak against M3} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=y}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=x}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=VDD33}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VDD33}
T {M6: latch pull-up, as M5} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=M7 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l25 lab=d1}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 220 270 0 1 {name=l27 lab=VDD33}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=VDD33}
T {M7: detector pull-up: two diodes and a device gated by VDD12 leave it near threshold while VDD12 is up} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M8 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=d2}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=d1}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=d1}
T {M8: second diode; body on its source} 340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M9 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l33 lab=f}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=VDD12}
C {lab_pin.sym} 620 270 0 1 {name=l35 lab=d2}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=d2}
T {M9: fully on once VDD12 is absent; body on its source} 540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l37 lab=f}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=VDD12}
C {lab_pin.sym} 820 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l40 lab=VSS}
T {M10: clears f while VDD12 is up: beats M11 at 1.08 V, ss -40 C} 740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M11 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=f}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=fb}
C {lab_pin.sym} 20 570 0 1 {name=l43 lab=VDD33}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=VDD33}
T {M11: holds f high once set: weak, so that M10 can clear it} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=M12 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l45 lab=fb}
C {lab_pin.sym} 180 600 0 0 {name=l46 lab=f}
C {lab_pin.sym} 220 570 0 1 {name=l47 lab=VDD33}
C {lab_pin.sym} 220 600 0 1 {name=l48 lab=VDD33}
T {M12: f inverter: weak pull-up, low threshold} 140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l49 lab=fb}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=f}
C {lab_pin.sym} 420 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l52 lab=VSS}
T {M13: f inverter: strong pull-down, low threshold} 340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M14 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l53 lab=o1}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=f}
C {lab_pin.sym} 620 570 0 1 {name=l55 lab=VDD33}
C {lab_pin.sym} 620 600 0 1 {name=l56 lab=VDD33}
T {M14: output NOR pull-up: 0.5 pF in a few ns} 540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=M15 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l57 lab=out}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=x}
C {lab_pin.sym} 820 570 0 1 {name=l59 lab=o1}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VDD33}
T {M15: output NOR pull-up, in series} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=out}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=x}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=VSS}
T {M16: output NOR pull-down} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l65 lab=out}
C {lab_pin.sym} 180 900 0 0 {name=l66 lab=f}
C {lab_pin.sym} 220 930 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l68 lab=VSS}
T {M17: holds out low while VDD12 is absent} 140 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l69 lab=VDD33}
C {lab_pin.sym} 0 1630 0 1 {name=l70 lab=f}
T {C5: lifts f with VDD33 when both rails start together} 20 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1300 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1270 0 1 {name=l71 lab=x}
C {lab_pin.sym} 0 1330 0 1 {name=l72 lab=VSS}
T {C1: wire} 20 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1300 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1270 0 1 {name=l73 lab=y}
C {lab_pin.sym} 200 1330 0 1 {name=l74 lab=VSS}
T {C2: wire} 220 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1300 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1270 0 1 {name=l75 lab=inb}
C {lab_pin.sym} 400 1330 0 1 {name=l76 lab=VSS}
T {C3: wire} 420 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1300 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1270 0 1 {name=l77 lab=f}
C {lab_pin.sym} 600 1330 0 1 {name=l78 lab=VSS}
T {C4: wire} 620 1340 0 0 0.2 0.2 {}
