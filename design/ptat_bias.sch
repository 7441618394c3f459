v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_bias: dVBE/R self-bias, PTAT and zero-TC sinks, vcas, vcm, bias_ok} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -360 0 0 {name=pin0 lab=VDD33}
C {iopin.sym} -400 -330 0 0 {name=pin1 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=pin2 lab=en_h}
C {iopin.sym} -400 -270 0 0 {name=pin3 lab=ib_tail}
C {iopin.sym} -400 -240 0 0 {name=pin4 lab=ib_s2}
C {iopin.sym} -400 -210 0 0 {name=pin5 lab=ib_out}
C {iopin.sym} -400 -180 0 0 {name=pin6 lab=ib_sd}
C {iopin.sym} -400 -150 0 0 {name=pin7 lab=ib_st}
C {iopin.sym} -400 -120 0 0 {name=pin8 lab=iz_dac}
C {opin.sym} -400 -90 0 0 {name=pin9 lab=vcas}
C {opin.sym} -400 -60 0 0 {name=pin10 lab=vcm}
C {opin.sym} -400 -30 0 0 {name=pin11 lab=bias_ok_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MEP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en_h}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD33}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD33}
T {en_b inverter, static} 60 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MEN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=en_h}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {en_b inverter, static} 480 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPD l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=pg}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=en_h}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=VDD33}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD33}
T {off: pmos gates to VDD33} 900 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MND1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=ng}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {off: core nmos gates low} 1320 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MND2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=ngr}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {off: sink gates low, all outputs zero} 1740 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MND3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=stx}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {off: start-up node held low} 2160 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 0 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 30 0 1 {name=l25 lab=pg}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 2540 -30 0 1 {name=l27 lab=VDD33}
C {lab_pin.sym} 2540 0 0 1 {name=l28 lab=VDD33}
T {core mirror diode, 0.5 uA; long L for low lambda error} 2580 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 0 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 30 0 1 {name=l29 lab=ng}
C {lab_pin.sym} 2920 0 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 2960 -30 0 1 {name=l31 lab=VDD33}
C {lab_pin.sym} 2960 0 0 1 {name=l32 lab=VDD33}
T {core mirror output, equal to MP1} 3000 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=ng}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=s1}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
T {core nmos pair, weak inversion: sources track to a few mV} 60 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l37 lab=pg}
C {lab_pin.sym} 400 200 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 440 230 0 1 {name=l39 lab=s2}
C {lab_pin.sym} 440 200 0 1 {name=l40 lab=VSS}
T {equal to MN1; bulk at VSS as MN1, sources equal} 480 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 840 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 170 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 820 200 0 0 {name=l42 lab=s1}
C {lab_pin.sym} 860 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 860 200 0 1 {name=l44 lab=VSS}
T {core 1x} 900 160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 200 0 0 {name=R1 w=0.5e-6 l=226u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 170 0 1 {name=l45 lab=s2}
C {lab_pin.sym} 1260 230 0 1 {name=l46 lab=e8}
T {dVBE/R: 55 mV / 0.5 uA} 1320 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1680 200 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 170 0 1 {name=l47 lab=e8}
C {lab_pin.sym} 1660 200 0 0 {name=l48 lab=e8}
C {lab_pin.sym} 1700 230 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l50 lab=VSS}
T {core 8x, one of eight Nx=1 units} 1740 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2100 200 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 170 0 1 {name=l51 lab=e8}
C {lab_pin.sym} 2080 200 0 0 {name=l52 lab=e8}
C {lab_pin.sym} 2120 230 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2120 200 0 1 {name=l54 lab=VSS}
T {core 8x, one of eight Nx=1 units} 2160 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2520 200 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 170 0 1 {name=l55 lab=e8}
C {lab_pin.sym} 2500 200 0 0 {name=l56 lab=e8}
C {lab_pin.sym} 2540 230 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2540 200 0 1 {name=l58 lab=VSS}
T {core 8x, one of eight Nx=1 units} 2580 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2940 200 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2960 170 0 1 {name=l59 lab=e8}
C {lab_pin.sym} 2920 200 0 0 {name=l60 lab=e8}
C {lab_pin.sym} 2960 230 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2960 200 0 1 {name=l62 lab=VSS}
T {core 8x, one of eight Nx=1 units} 3000 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l63 lab=e8}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=e8}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l66 lab=VSS}
T {core 8x, one of eight Nx=1 units} 60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 400 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 370 0 1 {name=l67 lab=e8}
C {lab_pin.sym} 400 400 0 0 {name=l68 lab=e8}
C {lab_pin.sym} 440 430 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 440 400 0 1 {name=l70 lab=VSS}
T {core 8x, one of eight Nx=1 units} 480 360 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 840 400 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 370 0 1 {name=l71 lab=e8}
C {lab_pin.sym} 820 400 0 0 {name=l72 lab=e8}
C {lab_pin.sym} 860 430 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 860 400 0 1 {name=l74 lab=VSS}
T {core 8x, one of eight Nx=1 units} 900 360 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1260 400 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 370 0 1 {name=l75 lab=e8}
C {lab_pin.sym} 1240 400 0 0 {name=l76 lab=e8}
C {lab_pin.sym} 1280 430 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1280 400 0 1 {name=l78 lab=VSS}
T {core 8x, one of eight Nx=1 units} 1320 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=MS2 l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 1 {name=l79 lab=stx}
C {lab_pin.sym} 1660 400 0 0 {name=l80 lab=en_b}
C {lab_pin.sym} 1700 370 0 1 {name=l81 lab=VDD33}
C {lab_pin.sym} 1700 400 0 1 {name=l82 lab=VDD33}
T {start-up pull-up, about 0.2 uA: long L} 1740 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MS3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l83 lab=stx}
C {lab_pin.sym} 2080 400 0 0 {name=l84 lab=ngr}
C {lab_pin.sym} 2120 430 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2120 400 0 1 {name=l86 lab=VSS}
T {kills start-up: sinks 1 uA once biased, 4x the pull-up} 2160 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 400 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 370 0 1 {name=l87 lab=pg}
C {lab_pin.sym} 2500 400 0 0 {name=l88 lab=stx}
C {lab_pin.sym} 2540 430 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2540 400 0 1 {name=l90 lab=VSS}
T {start-up: pulls the pmos gates down while stx is high} 2580 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 400 0 0 {name=MP3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 430 0 1 {name=l91 lab=ngr}
C {lab_pin.sym} 2920 400 0 0 {name=l92 lab=pg}
C {lab_pin.sym} 2960 370 0 1 {name=l93 lab=VDD33}
C {lab_pin.sym} 2960 400 0 1 {name=l94 lab=VDD33}
T {copy of core current, 0.5 uA} 3000 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN0 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l95 lab=d0}
C {lab_pin.sym} -20 600 0 0 {name=l96 lab=ngr}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l98 lab=VSS}
T {sink reference diode, 0.5 uA} 60 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MNR l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l99 lab=ngr}
C {lab_pin.sym} 400 600 0 0 {name=l100 lab=vx}
C {lab_pin.sym} 440 630 0 1 {name=l101 lab=d0}
C {lab_pin.sym} 440 600 0 1 {name=l102 lab=VSS}
T {reference cascode: MN0 sees the same VDS as the sinks} 480 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MO1 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l103 lab=o1}
C {lab_pin.sym} 820 600 0 0 {name=l104 lab=ngr}
C {lab_pin.sym} 860 630 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 860 600 0 1 {name=l106 lab=VSS}
T {1 uA PTAT sink: two fingers of MN0} 900 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l107 lab=ib_tail}
C {lab_pin.sym} 1240 600 0 0 {name=l108 lab=vx}
C {lab_pin.sym} 1280 630 0 1 {name=l109 lab=o1}
C {lab_pin.sym} 1280 600 0 1 {name=l110 lab=VSS}
T {cascode, gate on vx: flat from 1.5 V up} 1320 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=MO2 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l111 lab=o2}
C {lab_pin.sym} 1660 600 0 0 {name=l112 lab=ngr}
C {lab_pin.sym} 1700 630 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1700 600 0 1 {name=l114 lab=VSS}
T {1 uA PTAT sink} 1740 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l115 lab=ib_s2}
C {lab_pin.sym} 2080 600 0 0 {name=l116 lab=vx}
C {lab_pin.sym} 2120 630 0 1 {name=l117 lab=o2}
C {lab_pin.sym} 2120 600 0 1 {name=l118 lab=VSS}
T {cascode} 2160 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 600 0 0 {name=MO3 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 570 0 1 {name=l119 lab=o3}
C {lab_pin.sym} 2500 600 0 0 {name=l120 lab=ngr}
C {lab_pin.sym} 2540 630 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2540 600 0 1 {name=l122 lab=VSS}
T {1 uA PTAT sink} 2580 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 600 0 0 {name=MC3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 570 0 1 {name=l123 lab=ib_out}
C {lab_pin.sym} 2920 600 0 0 {name=l124 lab=vx}
C {lab_pin.sym} 2960 630 0 1 {name=l125 lab=o3}
C {lab_pin.sym} 2960 600 0 1 {name=l126 lab=VSS}
T {cascode} 3000 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MO4 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l127 lab=o4}
C {lab_pin.sym} -20 800 0 0 {name=l128 lab=ngr}
C {lab_pin.sym} 20 830 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l130 lab=VSS}
T {1 uA PTAT sink} 60 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=MC4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l131 lab=ib_sd}
C {lab_pin.sym} 400 800 0 0 {name=l132 lab=vx}
C {lab_pin.sym} 440 830 0 1 {name=l133 lab=o4}
C {lab_pin.sym} 440 800 0 1 {name=l134 lab=VSS}
T {cascode} 480 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MO5 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l135 lab=o5}
C {lab_pin.sym} 820 800 0 0 {name=l136 lab=ngr}
C {lab_pin.sym} 860 830 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 860 800 0 1 {name=l138 lab=VSS}
T {1 uA PTAT sink} 900 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=MC5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l139 lab=ib_st}
C {lab_pin.sym} 1240 800 0 0 {name=l140 lab=vx}
C {lab_pin.sym} 1280 830 0 1 {name=l141 lab=o5}
C {lab_pin.sym} 1280 800 0 1 {name=l142 lab=VSS}
T {cascode} 1320 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=MOZ l=4u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l143 lab=oz}
C {lab_pin.sym} 1660 800 0 0 {name=l144 lab=ngr}
C {lab_pin.sym} 1700 830 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1700 800 0 1 {name=l146 lab=VSS}
T {PTAT part of iz, about 0.35 uA} 1740 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MCZ l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l147 lab=iz_dac}
C {lab_pin.sym} 2080 800 0 0 {name=l148 lab=vx}
C {lab_pin.sym} 2120 830 0 1 {name=l149 lab=oz}
C {lab_pin.sym} 2120 800 0 1 {name=l150 lab=VSS}
T {cascode} 2160 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 800 0 0 {name=MN3 l=4u w=2.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 770 0 1 {name=l151 lab=iz_dac}
C {lab_pin.sym} 2500 800 0 0 {name=l152 lab=ng}
C {lab_pin.sym} 2540 830 0 1 {name=l153 lab=sz}
C {lab_pin.sym} 2540 800 0 1 {name=l154 lab=VSS}
T {CTAT part of iz: source copies VBE1 at MN1 density} 2580 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2940 800 0 0 {name=R2 w=0.5e-6 l=1960u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 770 0 1 {name=l155 lab=sz}
C {lab_pin.sym} 2940 830 0 1 {name=l156 lab=VSS}
T {CTAT part: VBE / R2, about 0.55 uA} 3000 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MP4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l157 lab=vcas}
C {lab_pin.sym} -20 1000 0 0 {name=l158 lab=pg}
C {lab_pin.sym} 20 970 0 1 {name=l159 lab=VDD33}
C {lab_pin.sym} 20 1000 0 1 {name=l160 lab=VDD33}
T {stack current 0.5 uA} 60 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=MNC l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l161 lab=vcas}
C {lab_pin.sym} 400 1000 0 0 {name=l162 lab=vcas}
C {lab_pin.sym} 440 1030 0 1 {name=l163 lab=vx}
C {lab_pin.sym} 440 1000 0 1 {name=l164 lab=VSS}
T {vcas diode: 4x the cascode density, so cascode sources sit above vx} 480 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1000 0 0 {name=R3 w=0.5e-6 l=300u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 970 0 1 {name=l165 lab=vx}
C {lab_pin.sym} 840 1030 0 1 {name=l166 lab=x2}
T {vx = VBE + PTAT, near zero TC} 900 960 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1260 1000 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 970 0 1 {name=l167 lab=x2}
C {lab_pin.sym} 1240 1000 0 0 {name=l168 lab=x2}
C {lab_pin.sym} 1280 1030 0 1 {name=l169 lab=vcm}
C {lab_pin.sym} 1280 1000 0 1 {name=l170 lab=VSS}
T {stack VBE} 1320 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1680 1000 0 0 {name=R4 w=0.5e-6 l=1349u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 970 0 1 {name=l171 lab=vcm}
C {lab_pin.sym} 1680 1030 0 1 {name=l172 lab=VSS}
T {vcm = 0.5 uA x 680k, replica of node a} 1740 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l173 lab=vcm}
C {lab_pin.sym} 2100 1030 0 1 {name=l174 lab=VSS}
T {1 pF: quiets switch kicks} 2160 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1000 0 0 {name=MP5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1030 0 1 {name=l175 lab=vr}
C {lab_pin.sym} 2500 1000 0 0 {name=l176 lab=pg}
C {lab_pin.sym} 2540 970 0 1 {name=l177 lab=VDD33}
C {lab_pin.sym} 2540 1000 0 1 {name=l178 lab=VDD33}
T {replica 0.25 uA} 2580 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2940 1000 0 0 {name=R9 w=0.5e-6 l=3482u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 970 0 1 {name=l179 lab=vr}
C {lab_pin.sym} 2940 1030 0 1 {name=l180 lab=va}
T {vr = VBE + PTAT, near zero TC: divider reference, needs only 1.3 V} 3000 960 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 1 {name=l181 lab=va}
C {lab_pin.sym} -20 1200 0 0 {name=l182 lab=va}
C {lab_pin.sym} 20 1230 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l184 lab=VSS}
T {replica 1x} 60 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=MP6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 1 {name=l185 lab=vb}
C {lab_pin.sym} 400 1200 0 0 {name=l186 lab=pg}
C {lab_pin.sym} 440 1170 0 1 {name=l187 lab=VDD33}
C {lab_pin.sym} 440 1200 0 1 {name=l188 lab=VDD33}
T {replica 0.25 uA} 480 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1200 0 0 {name=R5 w=0.5e-6 l=540u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1170 0 1 {name=l189 lab=vb}
C {lab_pin.sym} 840 1230 0 1 {name=l190 lab=eb}
T {1.25 x dVBE / 0.25 uA: crosses at 80% current} 900 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1260 1200 0 0 {name=QBa model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 1170 0 1 {name=l191 lab=eb}
C {lab_pin.sym} 1240 1200 0 0 {name=l192 lab=eb}
C {lab_pin.sym} 1280 1230 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1280 1200 0 1 {name=l194 lab=VSS}
T {replica 8x unit} 1320 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1680 1200 0 0 {name=QBb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 1170 0 1 {name=l195 lab=eb}
C {lab_pin.sym} 1660 1200 0 0 {name=l196 lab=eb}
C {lab_pin.sym} 1700 1230 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1700 1200 0 1 {name=l198 lab=VSS}
T {replica 8x unit} 1740 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2100 1200 0 0 {name=QBc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 1170 0 1 {name=l199 lab=eb}
C {lab_pin.sym} 2080 1200 0 0 {name=l200 lab=eb}
C {lab_pin.sym} 2120 1230 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 2120 1200 0 1 {name=l202 lab=VSS}
T {replica 8x unit} 2160 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2520 1200 0 0 {name=QBd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 1170 0 1 {name=l203 lab=eb}
C {lab_pin.sym} 2500 1200 0 0 {name=l204 lab=eb}
C {lab_pin.sym} 2540 1230 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 2540 1200 0 1 {name=l206 lab=VSS}
T {replica 8x unit} 2580 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2940 1200 0 0 {name=QBe model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2960 1170 0 1 {name=l207 lab=eb}
C {lab_pin.sym} 2920 1200 0 0 {name=l208 lab=eb}
C {lab_pin.sym} 2960 1230 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 2960 1200 0 1 {name=l210 lab=VSS}
T {replica 8x unit} 3000 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=QBf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1370 0 1 {name=l211 lab=eb}
C {lab_pin.sym} -20 1400 0 0 {name=l212 lab=eb}
C {lab_pin.sym} 20 1430 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l214 lab=VSS}
T {replica 8x unit} 60 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 1400 0 0 {name=QBg model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 1370 0 1 {name=l215 lab=eb}
C {lab_pin.sym} 400 1400 0 0 {name=l216 lab=eb}
C {lab_pin.sym} 440 1430 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 440 1400 0 1 {name=l218 lab=VSS}
T {replica 8x unit} 480 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 840 1400 0 0 {name=QBh model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 1370 0 1 {name=l219 lab=eb}
C {lab_pin.sym} 820 1400 0 0 {name=l220 lab=eb}
C {lab_pin.sym} 860 1430 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 860 1400 0 1 {name=l222 lab=VSS}
T {replica 8x unit} 900 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1400 0 0 {name=MPTc l=4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1430 0 1 {name=l223 lab=tc}
C {lab_pin.sym} 1240 1400 0 0 {name=l224 lab=pg}
C {lab_pin.sym} 1280 1370 0 1 {name=l225 lab=VDD33}
C {lab_pin.sym} 1280 1400 0 1 {name=l226 lab=VDD33}
T {tail 0.1 uA} 1320 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1400 0 0 {name=MPAc l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1430 0 1 {name=l227 lab=oc}
C {lab_pin.sym} 1660 1400 0 0 {name=l228 lab=vb}
C {lab_pin.sym} 1700 1370 0 1 {name=l229 lab=tc}
C {lab_pin.sym} 1700 1400 0 1 {name=l230 lab=tc}
T {pair, own well; output side} 1740 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1400 0 0 {name=MPBc l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1430 0 1 {name=l231 lab=mc}
C {lab_pin.sym} 2080 1400 0 0 {name=l232 lab=va}
C {lab_pin.sym} 2120 1370 0 1 {name=l233 lab=tc}
C {lab_pin.sym} 2120 1400 0 1 {name=l234 lab=tc}
T {pair, own well} 2160 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1400 0 0 {name=MNMc l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1370 0 1 {name=l235 lab=mc}
C {lab_pin.sym} 2500 1400 0 0 {name=l236 lab=mc}
C {lab_pin.sym} 2540 1430 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 2540 1400 0 1 {name=l238 lab=VSS}
T {mirror load diode} 2580 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1400 0 0 {name=MNOc l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1370 0 1 {name=l239 lab=oc}
C {lab_pin.sym} 2920 1400 0 0 {name=l240 lab=mc}
C {lab_pin.sym} 2960 1430 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 2960 1400 0 1 {name=l242 lab=VSS}
T {mirror load output} 3000 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPLc l=4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l243 lab=cc}
C {lab_pin.sym} -20 1600 0 0 {name=l244 lab=pg}
C {lab_pin.sym} 20 1570 0 1 {name=l245 lab=VDD33}
C {lab_pin.sym} 20 1600 0 1 {name=l246 lab=VDD33}
T {second stage load 0.1 uA} 60 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=MNSc l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l247 lab=cc}
C {lab_pin.sym} 400 1600 0 0 {name=l248 lab=oc}
C {lab_pin.sym} 440 1630 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 440 1600 0 1 {name=l250 lab=VSS}
T {second stage} 480 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=MNEc l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l251 lab=cc}
C {lab_pin.sym} 820 1600 0 0 {name=l252 lab=en_b}
C {lab_pin.sym} 860 1630 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 860 1600 0 1 {name=l254 lab=VSS}
T {off: held low} 900 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=MPTv l=4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1630 0 1 {name=l255 lab=tv}
C {lab_pin.sym} 1240 1600 0 0 {name=l256 lab=pg}
C {lab_pin.sym} 1280 1570 0 1 {name=l257 lab=VDD33}
C {lab_pin.sym} 1280 1600 0 1 {name=l258 lab=VDD33}
T {tail 0.1 uA} 1320 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1600 0 0 {name=MPAv l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1630 0 1 {name=l259 lab=ov}
C {lab_pin.sym} 1660 1600 0 0 {name=l260 lab=tap}
C {lab_pin.sym} 1700 1570 0 1 {name=l261 lab=tv}
C {lab_pin.sym} 1700 1600 0 1 {name=l262 lab=tv}
T {pair, own well; output side} 1740 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1600 0 0 {name=MPBv l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 1 {name=l263 lab=mv}
C {lab_pin.sym} 2080 1600 0 0 {name=l264 lab=vr}
C {lab_pin.sym} 2120 1570 0 1 {name=l265 lab=tv}
C {lab_pin.sym} 2120 1600 0 1 {name=l266 lab=tv}
T {pair, own well} 2160 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1600 0 0 {name=MNMv l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1570 0 1 {name=l267 lab=mv}
C {lab_pin.sym} 2500 1600 0 0 {name=l268 lab=mv}
C {lab_pin.sym} 2540 1630 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 2540 1600 0 1 {name=l270 lab=VSS}
T {mirror load diode} 2580 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1600 0 0 {name=MNOv l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1570 0 1 {name=l271 lab=ov}
C {lab_pin.sym} 2920 1600 0 0 {name=l272 lab=mv}
C {lab_pin.sym} 2960 1630 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 2960 1600 0 1 {name=l274 lab=VSS}
T {mirror load output} 3000 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPLv l=4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l275 lab=cv}
C {lab_pin.sym} -20 1800 0 0 {name=l276 lab=pg}
C {lab_pin.sym} 20 1770 0 1 {name=l277 lab=VDD33}
C {lab_pin.sym} 20 1800 0 1 {name=l278 lab=VDD33}
T {second stage load 0.1 uA} 60 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1800 0 0 {name=MNSv l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l279 lab=cv}
C {lab_pin.sym} 400 1800 0 0 {name=l280 lab=ov}
C {lab_pin.sym} 440 1830 0 1 {name=l281 lab=VSS}
C {lab_pin.sym} 440 1800 0 1 {name=l282 lab=VSS}
T {second stage} 480 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1800 0 0 {name=MNEv l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1770 0 1 {name=l283 lab=cv}
C {lab_pin.sym} 820 1800 0 0 {name=l284 lab=en_b}
C {lab_pin.sym} 860 1830 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 860 1800 0 1 {name=l286 lab=VSS}
T {off: held low} 900 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1800 0 0 {name=R6 w=0.5e-6 l=3899u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1770 0 1 {name=l287 lab=VDD33}
C {lab_pin.sym} 1260 1830 0 1 {name=l288 lab=tap}
T {divider top} 1320 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1680 1800 0 0 {name=R7 w=0.5e-6 l=2581u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1770 0 1 {name=l289 lab=tap}
C {lab_pin.sym} 1680 1830 0 1 {name=l290 lab=dh}
T {divider bottom} 1740 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 1800 0 0 {name=R8 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1770 0 1 {name=l291 lab=dh}
C {lab_pin.sym} 2100 1830 0 1 {name=l292 lab=dv}
T {hysteresis, in while bias_ok is high} 2160 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1800 0 0 {name=MNH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1770 0 1 {name=l293 lab=dh}
C {lab_pin.sym} 2500 1800 0 0 {name=l294 lab=ok_b}
C {lab_pin.sym} 2540 1830 0 1 {name=l295 lab=dv}
C {lab_pin.sym} 2540 1800 0 1 {name=l296 lab=VSS}
T {shorts R8 while bias_ok is low} 2580 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1800 0 0 {name=MNDV l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1770 0 1 {name=l297 lab=dv}
C {lab_pin.sym} 2920 1800 0 0 {name=l298 lab=en_h}
C {lab_pin.sym} 2960 1830 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 2960 1800 0 1 {name=l300 lab=VSS}
T {divider off with en_h} 3000 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=ML1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l301 lab=n3}
C {lab_pin.sym} -20 2000 0 0 {name=l302 lab=en_h}
C {lab_pin.sym} 20 1970 0 1 {name=l303 lab=VDD33}
C {lab_pin.sym} 20 2000 0 1 {name=l304 lab=VDD33}
T {nand3} 60 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2000 0 0 {name=ML2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2030 0 1 {name=l305 lab=n3}
C {lab_pin.sym} 400 2000 0 0 {name=l306 lab=cv}
C {lab_pin.sym} 440 1970 0 1 {name=l307 lab=VDD33}
C {lab_pin.sym} 440 2000 0 1 {name=l308 lab=VDD33}
T {nand3} 480 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2000 0 0 {name=ML3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2030 0 1 {name=l309 lab=n3}
C {lab_pin.sym} 820 2000 0 0 {name=l310 lab=cc}
C {lab_pin.sym} 860 1970 0 1 {name=l311 lab=VDD33}
C {lab_pin.sym} 860 2000 0 1 {name=l312 lab=VDD33}
T {nand3} 900 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2000 0 0 {name=ML4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1970 0 1 {name=l313 lab=n3}
C {lab_pin.sym} 1240 2000 0 0 {name=l314 lab=en_h}
C {lab_pin.sym} 1280 2030 0 1 {name=l315 lab=k1}
C {lab_pin.sym} 1280 2000 0 1 {name=l316 lab=VSS}
T {nand3} 1320 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2000 0 0 {name=ML5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 1 {name=l317 lab=k1}
C {lab_pin.sym} 1660 2000 0 0 {name=l318 lab=cv}
C {lab_pin.sym} 1700 2030 0 1 {name=l319 lab=k2}
C {lab_pin.sym} 1700 2000 0 1 {name=l320 lab=VSS}
T {nand3} 1740 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2000 0 0 {name=ML6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l321 lab=k2}
C {lab_pin.sym} 2080 2000 0 0 {name=l322 lab=cc}
C {lab_pin.sym} 2120 2030 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 2120 2000 0 1 {name=l324 lab=VSS}
T {nand3} 2160 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 2000 0 0 {name=ML7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2030 0 1 {name=l325 lab=k3}
C {lab_pin.sym} 2500 2000 0 0 {name=l326 lab=n3}
C {lab_pin.sym} 2540 1970 0 1 {name=l327 lab=VDD33}
C {lab_pin.sym} 2540 2000 0 1 {name=l328 lab=VDD33}
T {nor2 with stx (start-up active)} 2580 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 2000 0 0 {name=ML8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2030 0 1 {name=l329 lab=okr}
C {lab_pin.sym} 2920 2000 0 0 {name=l330 lab=stx}
C {lab_pin.sym} 2960 1970 0 1 {name=l331 lab=k3}
C {lab_pin.sym} 2960 2000 0 1 {name=l332 lab=VDD33}
T {nor2} 3000 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=ML9 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l333 lab=okr}
C {lab_pin.sym} -20 2200 0 0 {name=l334 lab=n3}
C {lab_pin.sym} 20 2230 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l336 lab=VSS}
T {nor2} 60 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2200 0 0 {name=ML10 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2170 0 1 {name=l337 lab=okr}
C {lab_pin.sym} 400 2200 0 0 {name=l338 lab=stx}
C {lab_pin.sym} 440 2230 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 440 2200 0 1 {name=l340 lab=VSS}
T {nor2} 480 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2200 0 0 {name=ML11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2230 0 1 {name=l341 lab=ok_b}
C {lab_pin.sym} 820 2200 0 0 {name=l342 lab=okr}
C {lab_pin.sym} 860 2170 0 1 {name=l343 lab=VDD33}
C {lab_pin.sym} 860 2200 0 1 {name=l344 lab=VDD33}
T {buffer} 900 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2200 0 0 {name=ML12 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 1 {name=l345 lab=ok_b}
C {lab_pin.sym} 1240 2200 0 0 {name=l346 lab=okr}
C {lab_pin.sym} 1280 2230 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 1280 2200 0 1 {name=l348 lab=VSS}
T {buffer} 1320 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2200 0 0 {name=ML13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2230 0 1 {name=l349 lab=bias_ok_h}
C {lab_pin.sym} 1660 2200 0 0 {name=l350 lab=ok_b}
C {lab_pin.sym} 1700 2170 0 1 {name=l351 lab=VDD33}
C {lab_pin.sym} 1700 2200 0 1 {name=l352 lab=VDD33}
T {output driver, full swing} 1740 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2200 0 0 {name=ML14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 1 {name=l353 lab=bias_ok_h}
C {lab_pin.sym} 2080 2200 0 0 {name=l354 lab=ok_b}
C {lab_pin.sym} 2120 2230 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 2120 2200 0 1 {name=l356 lab=VSS}
T {output driver, full swing} 2160 2160 0 0 0.15 0.15 {}
C {capa.sym} 2520 2200 0 0 {name=CW0 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2520 2170 0 1 {name=l357 lab=pg}
C {lab_pin.sym} 2520 2230 0 1 {name=l358 lab=VSS}
T {wire} 2580 2160 0 0 0.15 0.15 {}
C {capa.sym} 2940 2200 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2940 2170 0 1 {name=l359 lab=ng}
C {lab_pin.sym} 2940 2230 0 1 {name=l360 lab=VSS}
T {wire} 3000 2160 0 0 0.15 0.15 {}
C {capa.sym} 0 2400 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2370 0 1 {name=l361 lab=ngr}
C {lab_pin.sym} 0 2430 0 1 {name=l362 lab=VSS}
T {wire} 60 2360 0 0 0.15 0.15 {}
C {capa.sym} 420 2400 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 2370 0 1 {name=l363 lab=stx}
C {lab_pin.sym} 420 2430 0 1 {name=l364 lab=VSS}
T {wire} 480 2360 0 0 0.15 0.15 {}
C {capa.sym} 840 2400 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 2370 0 1 {name=l365 lab=s1}
C {lab_pin.sym} 840 2430 0 1 {name=l366 lab=VSS}
T {wire} 900 2360 0 0 0.15 0.15 {}
C {capa.sym} 1260 2400 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1260 2370 0 1 {name=l367 lab=s2}
C {lab_pin.sym} 1260 2430 0 1 {name=l368 lab=VSS}
T {wire} 1320 2360 0 0 0.15 0.15 {}
C {capa.sym} 1680 2400 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 2370 0 1 {name=l369 lab=e8}
C {lab_pin.sym} 1680 2430 0 1 {name=l370 lab=VSS}
T {wire} 1740 2360 0 0 0.15 0.15 {}
C {capa.sym} 2100 2400 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 2370 0 1 {name=l371 lab=sz}
C {lab_pin.sym} 2100 2430 0 1 {name=l372 lab=VSS}
T {wire} 2160 2360 0 0 0.15 0.15 {}
C {capa.sym} 2520 2400 0 0 {name=CW8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2520 2370 0 1 {name=l373 lab=vx}
C {lab_pin.sym} 2520 2430 0 1 {name=l374 lab=VSS}
T {wire} 2580 2360 0 0 0.15 0.15 {}
C {capa.sym} 2940 2400 0 0 {name=CW9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2940 2370 0 1 {name=l375 lab=x2}
C {lab_pin.sym} 2940 2430 0 1 {name=l376 lab=VSS}
T {wire} 3000 2360 0 0 0.15 0.15 {}
C {capa.sym} 0 2600 0 0 {name=CW10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2570 0 1 {name=l377 lab=va}
C {lab_pin.sym} 0 2630 0 1 {name=l378 lab=VSS}
T {wire} 60 2560 0 0 0.15 0.15 {}
C {capa.sym} 420 2600 0 0 {name=CW11 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 2570 0 1 {name=l379 lab=vb}
C {lab_pin.sym} 420 2630 0 1 {name=l380 lab=VSS}
T {wire} 480 2560 0 0 0.15 0.15 {}
C {capa.sym} 840 2600 0 0 {name=CW12 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 2570 0 1 {name=l381 lab=eb}
C {lab_pin.sym} 840 2630 0 1 {name=l382 lab=VSS}
T {wire} 900 2560 0 0 0.15 0.15 {}
C {capa.sym} 1260 2600 0 0 {name=CW13 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1260 2570 0 1 {name=l383 lab=tap}
C {lab_pin.sym} 1260 2630 0 1 {name=l384 lab=VSS}
T {wire} 1320 2560 0 0 0.15 0.15 {}
C {capa.sym} 1680 2600 0 0 {name=CW14 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 2570 0 1 {name=l385 lab=tc}
C {lab_pin.sym} 1680 2630 0 1 {name=l386 lab=VSS}
T {wire} 1740 2560 0 0 0.15 0.15 {}
C {capa.sym} 2100 2600 0 0 {name=CW15 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 2570 0 1 {name=l387 lab=tv}
C {lab_pin.sym} 2100 2630 0 1 {name=l388 lab=VSS}
T {wire} 2160 2560 0 0 0.15 0.15 {}
C {capa.sym} 2520 2600 0 0 {name=CW16 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2520 2570 0 1 {name=l389 lab=oc}
C {lab_pin.sym} 2520 2630 0 1 {name=l390 lab=VSS}
T {wire} 2580 2560 0 0 0.15 0.15 {}
C {capa.sym} 2940 2600 0 0 {name=CW17 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2940 2570 0 1 {name=l391 lab=ov}
C {lab_pin.sym} 2940 2630 0 1 {name=l392 lab=VSS}
T {wire} 3000 2560 0 0 0.15 0.15 {}
C {capa.sym} 0 2800 0 0 {name=CW18 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2770 0 1 {name=l393 lab=mc}
C {lab_pin.sym} 0 2830 0 1 {name=l394 lab=VSS}
T {wire} 60 2760 0 0 0.15 0.15 {}
C {capa.sym} 420 2800 0 0 {name=CW19 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 2770 0 1 {name=l395 lab=mv}
C {lab_pin.sym} 420 2830 0 1 {name=l396 lab=VSS}
T {wire} 480 2760 0 0 0.15 0.15 {}
C {capa.sym} 840 2800 0 0 {name=CW20 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 2770 0 1 {name=l397 lab=cc}
C {lab_pin.sym} 840 2830 0 1 {name=l398 lab=VSS}
T {wire} 900 2760 0 0 0.15 0.15 {}
C {capa.sym} 1260 2800 0 0 {name=CW21 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1260 2770 0 1 {name=l399 lab=cv}
C {lab_pin.sym} 1260 2830 0 1 {name=l400 lab=VSS}
T {wire} 1320 2760 0 0 0.15 0.15 {}
C {capa.sym} 1680 2800 0 0 {name=CW22 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 2770 0 1 {name=l401 lab=d0}
C {lab_pin.sym} 1680 2830 0 1 {name=l402 lab=VSS}
T {wire} 1740 2760 0 0 0.15 0.15 {}
C {capa.sym} 2100 2800 0 0 {name=CW23 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 2770 0 1 {name=l403 lab=vr}
C {lab_pin.sym} 2100 2830 0 1 {name=l404 lab=VSS}
T {wire} 2160 2760 0 0 0.15 0.15 {}
C {capa.sym} 2520 2800 0 0 {name=CW24 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2520 2770 0 1 {name=l405 lab=n3}
C {lab_pin.sym} 2520 2830 0 1 {name=l406 lab=VSS}
T {wire} 2580 2760 0 0 0.15 0.15 {}
C {capa.sym} 2940 2800 0 0 {name=CW25 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2940 2770 0 1 {name=l407 lab=okr}
C {lab_pin.sym} 2940 2830 0 1 {name=l408 lab=VSS}
T {wire} 3000 2760 0 0 0.15 0.15 {}
C {capa.sym} 0 3000 0 0 {name=CW26 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2970 0 1 {name=l409 lab=ok_b}
C {lab_pin.sym} 0 3030 0 1 {name=l410 lab=VSS}
T {wire} 60 2960 0 0 0.15 0.15 {}
C {capa.sym} 420 3000 0 0 {name=CW27 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 2970 0 1 {name=l411 lab=en_b}
C {lab_pin.sym} 420 3030 0 1 {name=l412 lab=VSS}
T {wire} 480 2960 0 0 0.15 0.15 {}
C {capa.sym} 840 3000 0 0 {name=CW28 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 2970 0 1 {name=l413 lab=dh}
C {lab_pin.sym} 840 3030 0 1 {name=l414 lab=VSS}
T {wire} 900 2960 0 0 0.15 0.15 {}
