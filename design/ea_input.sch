v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ea_input: pmos pair, PTAT tail, 6-bit steered trim DAC, half-LSB unit} -960 -580 0 0 0.4 0.4 {}
T {input pair, PTAT tail} -960 -480 0 0 0.3 0.3 {}
T {half-LSB unit} -440 -480 0 0 0.3 0.3 {}
T {6-bit steered trim DAC: each unit into o1 (bit high) or o2 (bit low)} -80 -480 0 0 0.3 0.3 {}
T {fixed unit} 2080 -480 0 0 0.3 0.3 {}
T {zero-TC unit reference} 2360 -480 0 0 0.3 0.3 {}
T {trim and cal inverters} -440 50 0 0 0.3 0.3 {}
C {iopin.sym} -960 -400 0 1 {name=p1 lab=VDD33}
C {iopin.sym} -960 360 0 1 {name=p2 lab=VSS}
C {ipin.sym} -520 -80 0 1 {name=p3 lab=inp}
C {ipin.sym} -900 -140 0 0 {name=p4 lab=inn}
C {opin.sym} 2280 0 0 0 {name=p5 lab=o1}
C {opin.sym} 2280 -40 0 0 {name=p6 lab=o2}
C {ipin.sym} -460 220 0 0 {name=p7 lab=cal_h}
C {ipin.sym} -100 220 0 0 {name=p8 lab=trim_h0}
C {ipin.sym} 260 220 0 0 {name=p9 lab=trim_h1}
C {ipin.sym} 620 220 0 0 {name=p10 lab=trim_h2}
C {ipin.sym} 980 220 0 0 {name=p11 lab=trim_h3}
C {ipin.sym} 1340 220 0 0 {name=p12 lab=trim_h4}
C {ipin.sym} 1700 220 0 0 {name=p13 lab=trim_h5}
C {iopin.sym} -940 -180 0 1 {name=p14 lab=ib_tail}
C {iopin.sym} 2560 -180 0 1 {name=p15 lab=iz_dac}
N -960 -400 2820 -400 {}
N -960 360 2820 360 {}
N -520 80 1920 80 {}
C {lab_pin.sym} -520 80 0 0 {name=l1 lab=VDD33}
N -360 -340 2380 -340 {}
C {lab_wire.sym} 2300 -340 0 0 {name=l2 lab=pz}
N -800 0 2280 0 {}
N -620 -40 2280 -40 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -840 -280 0 1 {name=MB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -860 -310 -860 -400 {}
N -860 -280 -880 -280 {}
N -880 -280 -880 -400 {}
N -820 -280 -780 -280 {}
N -780 -280 -740 -280 {}
N -860 -250 -860 -220 {}
N -860 -220 -780 -220 {}
N -780 -220 -780 -280 {}
N -860 -220 -860 -180 {}
N -860 -180 -940 -180 {}
T {PTAT 1 uA diode;
unit finger of the tail} -960 -300 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -720 -280 0 0 {name=MT l=2u w=6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N -700 -310 -700 -400 {}
N -700 -280 -680 -280 {}
N -680 -280 -680 -400 {}
N -700 -250 -700 -200 {}
T {tail 6 uA PTAT:
gm1 flat over T} -670 -235 0 0 0.2 0.2 {}
N -800 -200 -620 -200 {}
C {lab_wire.sym} -760 -200 0 0 {name=l3 lab=cs}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -140 0 0 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N -900 -140 -840 -140 {}
N -800 -170 -800 -200 {}
N -800 -110 -800 0 {}
N -800 -140 -710 -140 {}
N -710 -140 -710 -80 {}
N -710 -80 -700 -80 {}
C {lab_pin.sym} -700 -80 0 1 {name=l4 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -140 0 1 {name=M2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N -580 -140 -560 -140 {}
N -560 -140 -560 -80 {}
N -560 -80 -520 -80 {}
N -620 -170 -620 -200 {}
N -620 -110 -620 -40 {}
N -620 -140 -710 -140 {}
T {M1, M2: 80 um2 a side, four 10u fingers:
sigma(Vos) 0.76 mV with the DAC
(ea_input_vos, 300 samples, tt,
schematic); bulk on VDD33 lifts cs
for 0 V inputs. M2 matches M1} -960 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -340 -280 0 0 {name=MUH l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -320 -310 -320 -400 {}
N -320 -280 -300 -280 {}
N -300 -280 -300 -400 {}
N -360 -280 -360 -340 {}
N -320 -250 -320 -200 {}
N -400 -200 -320 -200 {}
N -320 -200 -240 -200 {}
C {lab_wire.sym} -360 -200 0 0 {name=l6 lab=dh}
T {half-LSB unit} -290 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -140 0 0 {name=MSH1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -140 0 0 {name=l7 lab=cal_hb}
N -400 -170 -400 -200 {}
N -400 -110 -400 -40 {}
N -400 -140 -320 -140 {}
N -320 -140 -320 -80 {}
N -320 -80 -310 -80 {}
C {lab_pin.sym} -310 -80 0 1 {name=l8 lab=VDD33}
T {cal: -LSB/2 at inp,
residual centred} -450 -185 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -140 0 1 {name=MSH2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -140 0 1 {name=l9 lab=cal_h}
N -240 -170 -240 -200 {}
N -240 -140 -320 -140 {}
N -240 -110 -240 -80 {}
C {lab_pin.sym} -240 -80 0 1 {name=l11 lab=VSS}
T {dump when
not in cal} -190 -185 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -380 160 0 0 {name=MPIC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -360 130 -360 80 {}
N -360 160 -340 160 {}
N -340 160 -340 80 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 280 0 0 {name=MNIC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -360 310 -360 360 {}
N -360 280 -340 280 {}
N -340 280 -340 360 {}
N -460 220 -420 220 {}
N -420 160 -420 280 {}
N -420 160 -400 160 {}
N -420 280 -400 280 {}
N -360 190 -360 220 {}
N -360 220 -360 250 {}
N -360 220 -300 220 {}
C {lab_pin.sym} -300 220 0 1 {name=l12 lab=cal_hb}
T {local complement} -330 95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 20 -280 0 0 {name=MU0 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 40 -310 40 -400 {}
N 40 -280 60 -280 {}
N 60 -280 60 -400 {}
N 0 -280 0 -340 {}
N 40 -250 40 -200 {}
N -40 -200 40 -200 {}
N 40 -200 120 -200 {}
C {lab_wire.sym} 0 -200 0 0 {name=l13 lab=d0}
T {bit 0: 1 unit} 70 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -140 0 0 {name=MSA0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -140 0 0 {name=l14 lab=tb0}
N -40 -170 -40 -200 {}
N -40 -110 -40 0 {}
N -40 -140 40 -140 {}
N 40 -140 40 -80 {}
N 40 -80 50 -80 {}
C {lab_pin.sym} 50 -80 0 1 {name=l15 lab=VDD33}
T {bit high: into
o1, raises eo} -45 -95 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -140 0 1 {name=MSB0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -140 0 1 {name=l16 lab=trim_h0}
N 120 -170 120 -200 {}
N 120 -110 120 -40 {}
N 120 -140 40 -140 {}
T {bit low:
into o2} 130 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 160 0 0 {name=MPI0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 130 0 80 {}
N 0 160 20 160 {}
N 20 160 20 80 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 280 0 0 {name=MNI0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 310 0 360 {}
N 0 280 20 280 {}
N 20 280 20 360 {}
N -100 220 -60 220 {}
N -60 160 -60 280 {}
N -60 160 -40 160 {}
N -60 280 -40 280 {}
N 0 190 0 220 {}
N 0 220 0 250 {}
N 0 220 60 220 {}
C {lab_pin.sym} 60 220 0 1 {name=l18 lab=tb0}
T {local complement} 30 95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 380 -280 0 0 {name=MU1 l=8u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -310 400 -400 {}
N 400 -280 420 -280 {}
N 420 -280 420 -400 {}
N 360 -280 360 -340 {}
N 400 -250 400 -200 {}
N 320 -200 400 -200 {}
N 400 -200 480 -200 {}
C {lab_wire.sym} 360 -200 0 0 {name=l19 lab=d1}
T {bit 1: 2 units} 430 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -140 0 0 {name=MSA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -140 0 0 {name=l20 lab=tb1}
N 320 -170 320 -200 {}
N 320 -110 320 0 {}
N 320 -140 400 -140 {}
N 400 -140 400 -80 {}
N 400 -80 410 -80 {}
C {lab_pin.sym} 410 -80 0 1 {name=l21 lab=VDD33}
T {bit high: into
o1, raises eo} 315 -95 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -140 0 1 {name=MSB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -140 0 1 {name=l22 lab=trim_h1}
N 480 -170 480 -200 {}
N 480 -110 480 -40 {}
N 480 -140 400 -140 {}
T {bit low:
into o2} 490 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 160 0 0 {name=MPI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 360 130 360 80 {}
N 360 160 380 160 {}
N 380 160 380 80 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 280 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 360 310 360 360 {}
N 360 280 380 280 {}
N 380 280 380 360 {}
N 260 220 300 220 {}
N 300 160 300 280 {}
N 300 160 320 160 {}
N 300 280 320 280 {}
N 360 190 360 220 {}
N 360 220 360 250 {}
N 360 220 420 220 {}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=tb1}
T {local complement} 390 95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 740 -280 0 0 {name=MU2 l=8u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 760 -310 760 -400 {}
N 760 -280 780 -280 {}
N 780 -280 780 -400 {}
N 720 -280 720 -340 {}
N 760 -250 760 -200 {}
N 680 -200 760 -200 {}
N 760 -200 840 -200 {}
C {lab_wire.sym} 720 -200 0 0 {name=l25 lab=d2}
T {bit 2: 4 units} 790 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -140 0 0 {name=MSA2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -140 0 0 {name=l26 lab=tb2}
N 680 -170 680 -200 {}
N 680 -110 680 0 {}
N 680 -140 760 -140 {}
N 760 -140 760 -80 {}
N 760 -80 770 -80 {}
C {lab_pin.sym} 770 -80 0 1 {name=l27 lab=VDD33}
T {bit high: into
o1, raises eo} 675 -95 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -140 0 1 {name=MSB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -140 0 1 {name=l28 lab=trim_h2}
N 840 -170 840 -200 {}
N 840 -110 840 -40 {}
N 840 -140 760 -140 {}
T {bit low:
into o2} 850 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 160 0 0 {name=MPI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 130 720 80 {}
N 720 160 740 160 {}
N 740 160 740 80 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 280 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 310 720 360 {}
N 720 280 740 280 {}
N 740 280 740 360 {}
N 620 220 660 220 {}
N 660 160 660 280 {}
N 660 160 680 160 {}
N 660 280 680 280 {}
N 720 190 720 220 {}
N 720 220 720 250 {}
N 720 220 780 220 {}
C {lab_pin.sym} 780 220 0 1 {name=l30 lab=tb2}
T {local complement} 750 95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -280 0 0 {name=MU3 l=8u w=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 -310 1120 -400 {}
N 1120 -280 1140 -280 {}
N 1140 -280 1140 -400 {}
N 1080 -280 1080 -340 {}
N 1120 -250 1120 -200 {}
N 1040 -200 1120 -200 {}
N 1120 -200 1200 -200 {}
C {lab_wire.sym} 1080 -200 0 0 {name=l31 lab=d3}
T {bit 3: 8 units} 1150 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -140 0 0 {name=MSA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -140 0 0 {name=l32 lab=tb3}
N 1040 -170 1040 -200 {}
N 1040 -110 1040 0 {}
N 1040 -140 1120 -140 {}
N 1120 -140 1120 -80 {}
N 1120 -80 1130 -80 {}
C {lab_pin.sym} 1130 -80 0 1 {name=l33 lab=VDD33}
T {bit high: into
o1, raises eo} 1035 -95 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -140 0 1 {name=MSB3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -140 0 1 {name=l34 lab=trim_h3}
N 1200 -170 1200 -200 {}
N 1200 -110 1200 -40 {}
N 1200 -140 1120 -140 {}
T {bit low:
into o2} 1210 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 160 0 0 {name=MPI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1080 130 1080 80 {}
N 1080 160 1100 160 {}
N 1100 160 1100 80 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 280 0 0 {name=MNI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1080 310 1080 360 {}
N 1080 280 1100 280 {}
N 1100 280 1100 360 {}
N 980 220 1020 220 {}
N 1020 160 1020 280 {}
N 1020 160 1040 160 {}
N 1020 280 1040 280 {}
N 1080 190 1080 220 {}
N 1080 220 1080 250 {}
N 1080 220 1140 220 {}
C {lab_pin.sym} 1140 220 0 1 {name=l36 lab=tb3}
T {local complement} 1110 95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -280 0 0 {name=MU4 l=8u w=8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1480 -310 1480 -400 {}
N 1480 -280 1500 -280 {}
N 1500 -280 1500 -400 {}
N 1440 -280 1440 -340 {}
N 1480 -250 1480 -200 {}
N 1400 -200 1480 -200 {}
N 1480 -200 1560 -200 {}
C {lab_wire.sym} 1440 -200 0 0 {name=l37 lab=d4}
T {bit 4: 16 units} 1510 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -140 0 0 {name=MSA4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -140 0 0 {name=l38 lab=tb4}
N 1400 -170 1400 -200 {}
N 1400 -110 1400 0 {}
N 1400 -140 1480 -140 {}
N 1480 -140 1480 -80 {}
N 1480 -80 1490 -80 {}
C {lab_pin.sym} 1490 -80 0 1 {name=l39 lab=VDD33}
T {bit high: into
o1, raises eo} 1395 -95 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -140 0 1 {name=MSB4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -140 0 1 {name=l40 lab=trim_h4}
N 1560 -170 1560 -200 {}
N 1560 -110 1560 -40 {}
N 1560 -140 1480 -140 {}
T {bit low:
into o2} 1570 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 160 0 0 {name=MPI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1440 130 1440 80 {}
N 1440 160 1460 160 {}
N 1460 160 1460 80 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 280 0 0 {name=MNI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1440 310 1440 360 {}
N 1440 280 1460 280 {}
N 1460 280 1460 360 {}
N 1340 220 1380 220 {}
N 1380 160 1380 280 {}
N 1380 160 1400 160 {}
N 1380 280 1400 280 {}
N 1440 190 1440 220 {}
N 1440 220 1440 250 {}
N 1440 220 1500 220 {}
C {lab_pin.sym} 1500 220 0 1 {name=l42 lab=tb4}
T {local complement} 1470 95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -280 0 0 {name=MU5 l=8u w=16u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1840 -310 1840 -400 {}
N 1840 -280 1860 -280 {}
N 1860 -280 1860 -400 {}
N 1800 -280 1800 -340 {}
N 1840 -250 1840 -200 {}
N 1760 -200 1840 -200 {}
N 1840 -200 1920 -200 {}
C {lab_wire.sym} 1800 -200 0 0 {name=l43 lab=d5}
T {bit 5: 32 units} 1870 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -140 0 0 {name=MSA5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -140 0 0 {name=l44 lab=tb5}
N 1760 -170 1760 -200 {}
N 1760 -110 1760 0 {}
N 1760 -140 1840 -140 {}
N 1840 -140 1840 -80 {}
N 1840 -80 1850 -80 {}
C {lab_pin.sym} 1850 -80 0 1 {name=l45 lab=VDD33}
T {bit high: into
o1, raises eo} 1755 -95 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -140 0 1 {name=MSB5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -140 0 1 {name=l46 lab=trim_h5}
N 1920 -170 1920 -200 {}
N 1920 -110 1920 -40 {}
N 1920 -140 1840 -140 {}
T {bit low:
into o2} 1930 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 160 0 0 {name=MPI5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1800 130 1800 80 {}
N 1800 160 1820 160 {}
N 1820 160 1820 80 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 280 0 0 {name=MNI5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1800 310 1800 360 {}
N 1800 280 1820 280 {}
N 1820 280 1820 360 {}
N 1700 220 1740 220 {}
N 1740 160 1740 280 {}
N 1740 160 1760 160 {}
N 1740 280 1760 280 {}
N 1800 190 1800 220 {}
N 1800 220 1800 250 {}
N 1800 220 1860 220 {}
C {lab_pin.sym} 1860 220 0 1 {name=l48 lab=tb5}
T {local complement} 1830 95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -280 0 0 {name=MUF l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2200 -310 2200 -400 {}
N 2200 -280 2220 -280 {}
N 2220 -280 2220 -400 {}
N 2160 -280 2160 -340 {}
N 2200 -250 2200 -40 {}
T {fixed unit into o2:
code 32 balanced} 2210 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -280 0 0 {name=MZ4 l=8u w=9u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 -310 2420 -400 {}
N 2420 -280 2440 -280 {}
N 2440 -280 2440 -400 {}
N 2380 -280 2380 -340 {}
N 2420 -250 2420 -220 {}
N 2420 -220 2420 250 {}
N 2420 -220 2360 -220 {}
N 2360 -220 2360 -280 {}
N 2360 -280 2380 -280 {}
T {unit reference, 18 units:
Iu = 1u/8/18, 2Iu/gm1 = LSB} 2410 -200 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 280 0 1 {name=MZ3 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 310 2420 360 {}
N 2420 280 2400 280 {}
N 2400 280 2400 360 {}
N 2460 280 2700 280 {}
N 2700 280 2740 280 {}
T {sinks 1/8 uA from the
unit reference MZ4} 2410 320 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -280 0 1 {name=MZ l=8u w=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2620 -310 2620 -400 {}
N 2620 -280 2600 -280 {}
N 2600 -280 2600 -400 {}
N 2660 -280 2700 -280 {}
N 2700 -280 2740 -280 {}
N 2620 -250 2620 -220 {}
N 2620 -220 2700 -220 {}
N 2700 -220 2700 -280 {}
N 2620 -220 2620 -180 {}
N 2620 -180 2560 -180 {}
T {zero-TC 1 uA diode,
8 units} 2550 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -280 0 0 {name=MZ1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2780 -310 2780 -400 {}
N 2780 -280 2800 -280 {}
N 2800 -280 2800 -400 {}
N 2780 -250 2780 220 {}
C {lab_wire.sym} 2780 0 3 1 {name=l49 lab=nz}
T {1/8 uA} 2790 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 280 0 0 {name=MZ2 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2780 310 2780 360 {}
N 2780 280 2800 280 {}
N 2800 280 2800 360 {}
N 2780 220 2780 250 {}
N 2780 220 2700 220 {}
N 2700 220 2700 280 {}
T {nmos diode} 2790 320 0 0 0.2 0.2 {}
