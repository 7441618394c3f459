v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ea_gain: first-stage load and equaliser, class-AB second stage, switched Miller Cc} -560 -520 0 0 0.4 0.4 {}
T {cal_h inverter} -520 -420 0 0 0.3 0.3 {}
T {load and equaliser} -100 -420 0 0 0.3 0.3 {}
T {bias} 300 -420 0 0 0.3 0.3 {}
T {stage 2, class AB} 580 -420 0 0 0.3 0.3 {}
T {switched Miller Cc} 1060 -420 0 0 0.3 0.3 {}
T {anti-windup clamp: o2 held near o1 - 0.4 V (hand estimate) while
stage 1 is saturated; release peak after a short 1.272 to 1.228 V
at slow_cold (overload, ea_input extracted)} 1420 -440 0 0 0.2 0.2 {}
C {iopin.sym} -560 -320 0 1 {name=p1 lab=VDD33}
C {iopin.sym} -560 320 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 -60 0 0 {name=p3 lab=o1}
C {ipin.sym} -100 -160 0 0 {name=p4 lab=o2}
C {opin.sym} 940 40 0 0 {name=p5 lab=eo}
C {ipin.sym} -520 0 0 0 {name=p6 lab=cal_h}
C {ipin.sym} -100 40 0 0 {name=p7 lab=eq_h}
C {iopin.sym} 260 -80 0 1 {name=p8 lab=ib_s2}
N -560 -320 1700 -320 {}
N -560 320 1700 320 {}

N -520 0 -460 0 {}
N -460 -200 -460 160 {}
N -460 -200 -440 -200 {}
N -460 160 -440 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -200 0 0 {name=MPIC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -400 -230 -400 -320 {}
N -400 -200 -380 -200 {}
N -380 -200 -380 -320 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 160 0 0 {name=MNIC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -400 190 -400 320 {}
N -400 160 -380 160 {}
N -380 160 -380 320 {}
N -400 -170 -400 0 {}
N -400 0 -400 130 {}
N -400 0 -300 0 {}
C {lab_pin.sym} -300 0 0 1 {name=l1 lab=cal_hb}
T {local complement} -390 -150 0 0 0.2 0.2 {}

N -100 -60 20 -60 {}
N -100 -160 180 -160 {}
N 20 -60 20 -40 {}
N 20 -40 20 100 {}
N 20 100 20 130 {}
N 180 -160 180 -40 {}
N 180 -40 180 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 160 0 1 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 190 20 320 {}
N 20 160 0 160 {}
N 0 160 0 320 {}
N 20 100 80 100 {}
N 80 100 80 160 {}
N 60 160 80 160 {}
N 80 160 140 160 {}
T {load diode; long L: low gm3,
low offset share, high ro} -10 215 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 160 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 190 180 320 {}
N 180 160 200 160 {}
N 200 160 200 320 {}
T {load mirror} 190 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -20 3 0 {name=ME l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 70 -40 20 -40 {}
N 130 -40 180 -40 {}
N 100 0 100 40 {}
N 100 40 -100 40 {}
N 100 -40 100 -100 {}
N 100 -100 60 -100 {}
C {lab_pin.sym} 60 -100 0 0 {name=l2 lab=VSS}
T {equaliser, small:
little charge on o2} -90 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 -200 0 1 {name=MB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -230 320 -320 {}
N 320 -200 300 -200 {}
N 300 -200 300 -320 {}
N 320 -170 320 -120 {}
N 320 -120 400 -120 {}
N 400 -120 400 -200 {}
N 360 -200 400 -200 {}
N 400 -200 420 -200 {}
N 320 -120 320 -80 {}
N 320 -80 260 -80 {}
T {PTAT 1 uA diode} 200 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -200 0 0 {name=MB1 l=2u w=3u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 460 -230 460 -320 {}
N 460 -200 480 -200 {}
N 480 -200 480 -320 {}
N 460 -170 460 -100 {}
T {3 uA taken from M8:
M9 = 2*i1 - 3u,
pull-up swings 2.5x} 340 -60 0 0 0.2 0.2 {}

N 460 -100 620 -100 {}
C {lab_wire.sym} 560 -100 0 0 {name=l3 lab=x9}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -200 0 1 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -230 620 -320 {}
N 620 -200 600 -200 {}
N 600 -200 600 -320 {}
N 620 -170 620 -100 {}
N 660 -200 710 -200 {}
N 710 -200 760 -200 {}
N 620 -100 710 -100 {}
N 710 -100 710 -200 {}
T {pull-up mirror diode} 630 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -200 0 0 {name=M7 l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 -230 800 -320 {}
N 800 -200 820 -200 {}
N 820 -200 820 -320 {}
N 800 -170 800 40 {}
T {pull-up 8x M9: 30 uA idle,
79 uA with stage 1 switched} 810 -160 0 0 0.2 0.2 {}
N 620 -100 620 40 {}
N 620 40 620 130 {}
N 620 40 690 40 {}
N 690 40 690 130 {}
C {capa.sym} 690 160 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 690 190 690 320 {}
T {wire} 700 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 160 0 0 {name=M8 l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 160 0 0 {name=l4 lab=o1}
N 620 190 620 320 {}
N 620 160 640 160 {}
N 640 160 640 320 {}
T {2*i1: pull-up rises
with i1 as eo must} 575 215 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 160 0 0 {name=M6 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 160 0 0 {name=l5 lab=o2}
N 800 190 800 320 {}
N 800 160 820 160 {}
N 820 160 820 320 {}
T {pull-down; current density of M3:
eq leaves stage 2 near balance} 900 215 0 0 0.2 0.2 {}
N 800 40 800 130 {}
N 800 40 940 40 {}
C {capa.sym} 880 160 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 880 40 880 130 {}
N 880 190 880 320 {}
T {wire} 890 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -140 0 0 {name=MSC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -140 0 0 {name=l6 lab=cal_hb}
N 1160 -140 1200 -140 {}
C {lab_pin.sym} 1200 -140 0 1 {name=l7 lab=VSS}
N 1160 -170 1160 -210 {}
N 1160 -210 1200 -210 {}
C {lab_pin.sym} 1200 -210 0 1 {name=l8 lab=o2}
T {S_cc, open in cal;
low Ron beside Rz} 1215 -185 0 0 0.2 0.2 {}
N 1160 -110 1160 -80 {}
N 1160 -80 1260 -80 {}
N 1260 -80 1340 -80 {}
N 1260 -80 1260 130 {}
N 1340 -80 1340 130 {}
C {lab_wire.sym} 1210 -80 0 0 {name=l9 lab=cz}
C {sg13g2_pr/rppd.sym} 1160 -50 0 0 {name=RZ w=1u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {31 kohm: LHP zero
near p2 = gm6/CL} 1140 -60 0 1 0.2 0.2 {}
N 1160 -20 1160 20 {}
C {lab_wire.sym} 1160 0 3 1 {name=l10 lab=cm}
C {sg13g2_pr/cap_cmim.sym} 1160 50 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1160 80 1160 120 {}
C {lab_pin.sym} 1160 120 0 1 {name=l11 lab=eo}
T {0.15 pF: regulator crossover
2.2 to 3.3 MHz at 0.1 mA, with
the speed-up capacitor in
bg_core and the rise detector} 1140 130 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 160 0 0 {name=MSD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 160 0 0 {name=l12 lab=cal_h}
N 1260 190 1260 320 {}
N 1260 160 1280 160 {}
N 1280 160 1280 320 {}
T {holds Cc's free
plate in cal} 1235 215 0 1 0.2 0.2 {}
C {capa.sym} 1340 160 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1340 190 1340 320 {}
T {wire} 1350 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -200 0 0 {name=MCB l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -200 0 0 {name=l13 lab=ib_s2}
N 1480 -230 1480 -320 {}
N 1480 -200 1500 -200 {}
N 1500 -200 1500 -320 {}
N 1480 -170 1480 -100 {}
N 1480 -100 1480 -60 {}
N 1480 -60 1480 -40 {}
T {1/10 of MB: 0.1 uA} 1490 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -10 0 0 {name=MCD l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1440 -10 1420 -10 {}
N 1420 -10 1420 -60 {}
N 1420 -60 1480 -60 {}
N 1480 -10 1520 -10 {}
C {lab_pin.sym} 1520 -10 0 1 {name=l14 lab=VSS}
T {shift: equal to MCL} 1490 30 0 0 0.2 0.2 {}
N 1480 20 1480 80 {}
N 1480 80 1480 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 160 0 0 {name=MCR l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1440 160 1420 160 {}
N 1420 160 1420 80 {}
N 1420 80 1480 80 {}
C {lab_wire.sym} 1450 80 0 0 {name=l15 lab=vr}
N 1480 190 1480 320 {}
N 1480 160 1500 160 {}
N 1500 160 1500 320 {}
T {o1 replica at 1/300 of M3's
density: vr sits about
0.2 V below o1} 1510 215 0 0 0.2 0.2 {}
N 1480 -100 1580 -100 {}
C {lab_wire.sym} 1530 -100 0 0 {name=l16 lab=vc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MCL l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 -130 1620 -320 {}
N 1620 -100 1660 -100 {}
C {lab_pin.sym} 1660 -100 0 1 {name=l17 lab=VSS}
N 1620 -70 1620 -30 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=o2}
T {clamp follower: about 0.3 nA at
balance by hand, so little load on o2;
microamperes once o2 falls
0.2 V below vr} 1640 -60 0 0 0.2 0.2 {}
