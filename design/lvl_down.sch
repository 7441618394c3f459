v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvl_down: 0/VDD33 to 1.2 V logic; no thin-oxide gate sees more than VDD12} -300 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD33}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD12}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=in}
C {opin.sym} -300 -180 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD33}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD33}
T {M1: input inverter: pmos 3x the nmos puts the threshold near VDD33/2} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {M2: input inverter} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=inbb}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD33}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD33}
T {M3: second inverter: in, buffered, so that both pull-downs switch at one threshold} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=inbb}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {M4: second inverter} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=p}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=g5}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {M5: thick-oxide pull-down: its drain stays within VDD12} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=q}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
T {M6: thick-oxide pull-down, as M5} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l25 lab=p}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=q}
C {lab_pin.sym} 220 270 0 1 {name=l27 lab=VDD12}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=VDD12}
T {M7: latch pull-up on VDD12: long, weak against M5 on its lowered gate} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=q}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=p}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=VDD12}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VDD12}
T {M8: latch pull-up, as M7} 340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l33 lab=out}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=p}
C {lab_pin.sym} 620 270 0 1 {name=l35 lab=VDD12}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=VDD12}
T {M9: output inverter: a few logic loads} 540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l37 lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=p}
C {lab_pin.sym} 820 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l40 lab=VSS}
T {M10: output inverter} 740 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1000 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 970 0 1 {name=l41 lab=inb}
C {lab_pin.sym} 0 1030 0 1 {name=l42 lab=VSS}
T {C1: wire} 20 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1000 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 970 0 1 {name=l43 lab=inbb}
C {lab_pin.sym} 200 1030 0 1 {name=l44 lab=VSS}
T {C2: wire} 220 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1000 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 970 0 1 {name=l45 lab=p}
C {lab_pin.sym} 400 1030 0 1 {name=l46 lab=VSS}
T {C3: wire} 420 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1000 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 970 0 1 {name=l47 lab=q}
C {lab_pin.sym} 600 1030 0 1 {name=l48 lab=VSS}
T {C4: wire} 620 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VDD33}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=inbb}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=g5}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {M11: follower into M5's gate, so that setting takes two thresholds of VDD33. Below about 1.3 V the input's high level is VDD33 itself, not a valid bias_ok} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=M13 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l57 lab=g5}
C {lab_pin.sym} 180 600 0 0 {name=l58 lab=inb}
C {lab_pin.sym} 220 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l60 lab=VSS}
T {M13: clears M5's gate} 140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M12 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l53 lab=p}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=VDD33}
C {lab_pin.sym} 420 570 0 1 {name=l55 lab=VDD12}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VDD12}
T {M12: thick gate on VDD33: with VDD33 absent it pulls p to VDD12, so the output starts and stays low; off once VDD33 passes VDD12} 340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M14 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l61 lab=q}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=nq}
C {lab_pin.sym} 620 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l64 lab=VSS}
T {M14: holds q low, so the output low, until M5's gate is valid} 540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l65 lab=nq}
C {lab_pin.sym} 780 600 0 0 {name=l66 lab=g5}
C {lab_pin.sym} 820 570 0 1 {name=l67 lab=VDD12}
C {lab_pin.sym} 820 600 0 1 {name=l68 lab=VDD12}
T {M15: thick-oxide inverter on VDD12: g5 reaches VDD33 less a threshold} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=M16 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l69 lab=nq}
C {lab_pin.sym} 980 600 0 0 {name=l70 lab=g5}
C {lab_pin.sym} 1020 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l72 lab=VSS}
T {M16: long, so that the inverter trips high: with its input on VDD33 the shifter sets only from 1.2 to 1.6 V of VDD33 over the corners (lvl_down_ramp)} 940 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M17 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l73 lab=g5}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=VDD12}
C {lab_pin.sym} 1220 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l76 lab=VSS}
T {M17: weak sink on M5's gate: when VDD33 collapses, M13 loses its drive and M11 cannot pull down, so only this empties g5 (a few hundred nA while the output is high)} 1140 660 0 0 0.2 0.2 {}
