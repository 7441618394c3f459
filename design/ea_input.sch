v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ea_input: pmos pair, PTAT tail, 6-bit steered trim DAC, half-LSB unit} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD33}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -180 0 0 {name=p5 lab=o1}
C {opin.sym} -600 -150 0 0 {name=p6 lab=o2}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=cal_h}
C {ipin.sym} -600 -90 0 0 {name=p8 lab=trim_h0}
C {ipin.sym} -600 -60 0 0 {name=p9 lab=trim_h1}
C {ipin.sym} -600 -30 0 0 {name=p10 lab=trim_h2}
C {ipin.sym} -600 0 0 0 {name=p11 lab=trim_h3}
C {ipin.sym} -600 30 0 0 {name=p12 lab=trim_h4}
C {ipin.sym} -600 60 0 0 {name=p13 lab=trim_h5}
C {iopin.sym} -600 90 0 0 {name=p14 lab=ib_tail}
C {iopin.sym} -600 120 0 0 {name=p15 lab=iz_dac}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD33}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ib_tail}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib_tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD33}
T {PTAT 1 uA diode; unit finger of the tail} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MT l=2u w=6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD33}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=cs}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=ib_tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD33}
T {tail 6 uA PTAT: gm1 flat over T} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=cs}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=o1}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD33}
T {80 um2 a side, four 10u fingers: sigma(Vos) 0.76 mV with the DAC (ea_input_vos, 300 samples, tt, schematic); bulk on VDD33 lifts cs for 0 V inputs} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=cs}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=o2}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD33}
T {matches M1} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MZ l=8u w=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDD33}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=iz_dac}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=iz_dac}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD33}
T {zero-TC 1 uA diode, 8 units} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MZ1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDD33}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=nz}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=iz_dac}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD33}
T {1/8 uA} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MZ2 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=nz}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=nz}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VSS}
T {nmos diode} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MZ3 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=pz}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 2780 0 0 0 {name=l31 lab=nz}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VSS}
T {sinks 1/8 uA from the unit reference MZ4} 2740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MZ4 l=8u w=9u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=VDD33}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=pz}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=pz}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD33}
T {unit reference, 18 units: Iu = 1u/8/18, 2Iu/gm1 = LSB} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MU0 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=VDD33}
C {lab_pin.sym} 420 330 0 1 {name=l38 lab=d0}
C {lab_pin.sym} 380 300 0 0 {name=l39 lab=pz}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VDD33}
T {bit 0: 1 unit} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MSA0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=d0}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=o1}
C {lab_pin.sym} 780 300 0 0 {name=l43 lab=tb0}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VDD33}
T {bit high: into o1, raises eo} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MSB0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=d0}
C {lab_pin.sym} 1220 330 0 1 {name=l46 lab=o2}
C {lab_pin.sym} 1180 300 0 0 {name=l47 lab=trim_h0}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VDD33}
T {bit low: into o2} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MPI0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l49 lab=VDD33}
C {lab_pin.sym} 1620 330 0 1 {name=l50 lab=tb0}
C {lab_pin.sym} 1580 300 0 0 {name=l51 lab=trim_h0}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=VDD33}
T {local complement} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MNI0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l53 lab=tb0}
C {lab_pin.sym} 2020 330 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l55 lab=trim_h0}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=VSS}
T {local complement} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=MU1 l=8u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l57 lab=VDD33}
C {lab_pin.sym} 2420 330 0 1 {name=l58 lab=d1}
C {lab_pin.sym} 2380 300 0 0 {name=l59 lab=pz}
C {lab_pin.sym} 2420 300 0 1 {name=l60 lab=VDD33}
T {bit 1: 2 units} 2340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=MSA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l61 lab=d1}
C {lab_pin.sym} 2820 330 0 1 {name=l62 lab=o1}
C {lab_pin.sym} 2780 300 0 0 {name=l63 lab=tb1}
C {lab_pin.sym} 2820 300 0 1 {name=l64 lab=VDD33}
T {bit high: into o1, raises eo} 2740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MSB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=d1}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=o2}
C {lab_pin.sym} -20 600 0 0 {name=l67 lab=trim_h1}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=VDD33}
T {bit low: into o2} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l69 lab=VDD33}
C {lab_pin.sym} 420 630 0 1 {name=l70 lab=tb1}
C {lab_pin.sym} 380 600 0 0 {name=l71 lab=trim_h1}
C {lab_pin.sym} 420 600 0 1 {name=l72 lab=VDD33}
T {local complement} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=tb1}
C {lab_pin.sym} 820 630 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l75 lab=trim_h1}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=VSS}
T {local complement} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MU2 l=8u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l77 lab=VDD33}
C {lab_pin.sym} 1220 630 0 1 {name=l78 lab=d2}
C {lab_pin.sym} 1180 600 0 0 {name=l79 lab=pz}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=VDD33}
T {bit 2: 4 units} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MSA2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l81 lab=d2}
C {lab_pin.sym} 1620 630 0 1 {name=l82 lab=o1}
C {lab_pin.sym} 1580 600 0 0 {name=l83 lab=tb2}
C {lab_pin.sym} 1620 600 0 1 {name=l84 lab=VDD33}
T {bit high: into o1, raises eo} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MSB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l85 lab=d2}
C {lab_pin.sym} 2020 630 0 1 {name=l86 lab=o2}
C {lab_pin.sym} 1980 600 0 0 {name=l87 lab=trim_h2}
C {lab_pin.sym} 2020 600 0 1 {name=l88 lab=VDD33}
T {bit low: into o2} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=MPI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l89 lab=VDD33}
C {lab_pin.sym} 2420 630 0 1 {name=l90 lab=tb2}
C {lab_pin.sym} 2380 600 0 0 {name=l91 lab=trim_h2}
C {lab_pin.sym} 2420 600 0 1 {name=l92 lab=VDD33}
T {local complement} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l93 lab=tb2}
C {lab_pin.sym} 2820 630 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2780 600 0 0 {name=l95 lab=trim_h2}
C {lab_pin.sym} 2820 600 0 1 {name=l96 lab=VSS}
T {local complement} 2740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MU3 l=8u w=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=VDD33}
C {lab_pin.sym} 20 930 0 1 {name=l98 lab=d3}
C {lab_pin.sym} -20 900 0 0 {name=l99 lab=pz}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=VDD33}
T {bit 3: 8 units} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MSA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l101 lab=d3}
C {lab_pin.sym} 420 930 0 1 {name=l102 lab=o1}
C {lab_pin.sym} 380 900 0 0 {name=l103 lab=tb3}
C {lab_pin.sym} 420 900 0 1 {name=l104 lab=VDD33}
T {bit high: into o1, raises eo} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MSB3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l105 lab=d3}
C {lab_pin.sym} 820 930 0 1 {name=l106 lab=o2}
C {lab_pin.sym} 780 900 0 0 {name=l107 lab=trim_h3}
C {lab_pin.sym} 820 900 0 1 {name=l108 lab=VDD33}
T {bit low: into o2} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MPI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l109 lab=VDD33}
C {lab_pin.sym} 1220 930 0 1 {name=l110 lab=tb3}
C {lab_pin.sym} 1180 900 0 0 {name=l111 lab=trim_h3}
C {lab_pin.sym} 1220 900 0 1 {name=l112 lab=VDD33}
T {local complement} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MNI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l113 lab=tb3}
C {lab_pin.sym} 1620 930 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1580 900 0 0 {name=l115 lab=trim_h3}
C {lab_pin.sym} 1620 900 0 1 {name=l116 lab=VSS}
T {local complement} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MU4 l=8u w=8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l117 lab=VDD33}
C {lab_pin.sym} 2020 930 0 1 {name=l118 lab=d4}
C {lab_pin.sym} 1980 900 0 0 {name=l119 lab=pz}
C {lab_pin.sym} 2020 900 0 1 {name=l120 lab=VDD33}
T {bit 4: 16 units} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 900 0 0 {name=MSA4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l121 lab=d4}
C {lab_pin.sym} 2420 930 0 1 {name=l122 lab=o1}
C {lab_pin.sym} 2380 900 0 0 {name=l123 lab=tb4}
C {lab_pin.sym} 2420 900 0 1 {name=l124 lab=VDD33}
T {bit high: into o1, raises eo} 2340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 900 0 0 {name=MSB4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l125 lab=d4}
C {lab_pin.sym} 2820 930 0 1 {name=l126 lab=o2}
C {lab_pin.sym} 2780 900 0 0 {name=l127 lab=trim_h4}
C {lab_pin.sym} 2820 900 0 1 {name=l128 lab=VDD33}
T {bit low: into o2} 2740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l129 lab=VDD33}
C {lab_pin.sym} 20 1230 0 1 {name=l130 lab=tb4}
C {lab_pin.sym} -20 1200 0 0 {name=l131 lab=trim_h4}
C {lab_pin.sym} 20 1200 0 1 {name=l132 lab=VDD33}
T {local complement} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MNI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l133 lab=tb4}
C {lab_pin.sym} 420 1230 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l135 lab=trim_h4}
C {lab_pin.sym} 420 1200 0 1 {name=l136 lab=VSS}
T {local complement} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MU5 l=8u w=16u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l137 lab=VDD33}
C {lab_pin.sym} 820 1230 0 1 {name=l138 lab=d5}
C {lab_pin.sym} 780 1200 0 0 {name=l139 lab=pz}
C {lab_pin.sym} 820 1200 0 1 {name=l140 lab=VDD33}
T {bit 5: 32 units} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MSA5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l141 lab=d5}
C {lab_pin.sym} 1220 1230 0 1 {name=l142 lab=o1}
C {lab_pin.sym} 1180 1200 0 0 {name=l143 lab=tb5}
C {lab_pin.sym} 1220 1200 0 1 {name=l144 lab=VDD33}
T {bit high: into o1, raises eo} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MSB5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l145 lab=d5}
C {lab_pin.sym} 1620 1230 0 1 {name=l146 lab=o2}
C {lab_pin.sym} 1580 1200 0 0 {name=l147 lab=trim_h5}
C {lab_pin.sym} 1620 1200 0 1 {name=l148 lab=VDD33}
T {bit low: into o2} 1540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MPI5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l149 lab=VDD33}
C {lab_pin.sym} 2020 1230 0 1 {name=l150 lab=tb5}
C {lab_pin.sym} 1980 1200 0 0 {name=l151 lab=trim_h5}
C {lab_pin.sym} 2020 1200 0 1 {name=l152 lab=VDD33}
T {local complement} 1940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=MNI5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l153 lab=tb5}
C {lab_pin.sym} 2420 1230 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 2380 1200 0 0 {name=l155 lab=trim_h5}
C {lab_pin.sym} 2420 1200 0 1 {name=l156 lab=VSS}
T {local complement} 2340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=MUF l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l157 lab=VDD33}
C {lab_pin.sym} 2820 1230 0 1 {name=l158 lab=o2}
C {lab_pin.sym} 2780 1200 0 0 {name=l159 lab=pz}
C {lab_pin.sym} 2820 1200 0 1 {name=l160 lab=VDD33}
T {fixed unit into o2: code 32 balanced} 2740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MUH l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l161 lab=VDD33}
C {lab_pin.sym} 20 1530 0 1 {name=l162 lab=dh}
C {lab_pin.sym} -20 1500 0 0 {name=l163 lab=pz}
C {lab_pin.sym} 20 1500 0 1 {name=l164 lab=VDD33}
T {half-LSB unit} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=MSH1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l165 lab=dh}
C {lab_pin.sym} 420 1530 0 1 {name=l166 lab=o2}
C {lab_pin.sym} 380 1500 0 0 {name=l167 lab=cal_hb}
C {lab_pin.sym} 420 1500 0 1 {name=l168 lab=VDD33}
T {cal: -LSB/2 at inp, residual centred} 340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MSH2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l169 lab=dh}
C {lab_pin.sym} 820 1530 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 780 1500 0 0 {name=l171 lab=cal_h}
C {lab_pin.sym} 820 1500 0 1 {name=l172 lab=VDD33}
T {dump when not in cal} 740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MPIC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l173 lab=VDD33}
C {lab_pin.sym} 1220 1530 0 1 {name=l174 lab=cal_hb}
C {lab_pin.sym} 1180 1500 0 0 {name=l175 lab=cal_h}
C {lab_pin.sym} 1220 1500 0 1 {name=l176 lab=VDD33}
T {local complement} 1140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MNIC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l177 lab=cal_hb}
C {lab_pin.sym} 1620 1530 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1580 1500 0 0 {name=l179 lab=cal_h}
C {lab_pin.sym} 1620 1500 0 1 {name=l180 lab=VSS}
T {local complement} 1540 1550 0 0 0.2 0.2 {}
