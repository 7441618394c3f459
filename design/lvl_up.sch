v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvl_up: 1.2 V logic to 0/VDD33; out low while VDD12 is absent} -100 -480 0 0 0.4 0.4 {}
T {detector: f high while VDD12 is absent} -60 -400 0 0 0.3 0.3 {}
T {input on VDD12} 600 -400 0 0 0.3 0.3 {}
T {latch on VDD33} 880 -400 0 0 0.3 0.3 {}
T {output NOR} 1300 -400 0 0 0.3 0.3 {}
C {iopin.sym} -100 -320 0 1 {name=p1 lab=VDD33}
C {iopin.sym} -100 320 0 1 {name=p2 lab=VSS}
C {iopin.sym} 600 -280 0 1 {name=p3 lab=VDD12}
C {ipin.sym} 600 0 0 0 {name=p4 lab=in}
C {opin.sym} 1580 40 0 0 {name=p5 lab=out}
N -100 -320 1560 -320 {}
N 600 -280 760 -280 {}
N -100 320 1560 320 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=M7 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -280 20 -320 {}
N 20 -250 40 -250 {}
N 40 -250 40 -320 {}
N -20 -250 -30 -250 {}
N -30 -250 -30 -205 {}
N -30 -205 20 -205 {}
N 20 -220 20 -205 {}
N 20 -205 20 -190 {}
C {lab_wire.sym} -5 -205 0 0 {name=l1 lab=d1}
T {detector pull-up: two diodes
and a device gated by VDD12
leave it near threshold
while VDD12 is up} -45 -300 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M8 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -160 40 -160 {}
N 40 -160 40 -205 {}
N 40 -205 20 -205 {}
N -20 -160 -30 -160 {}
N -30 -160 -30 -115 {}
N -30 -115 20 -115 {}
N 20 -130 20 -115 {}
N 20 -115 20 -100 {}
C {lab_wire.sym} -5 -115 0 0 {name=l2 lab=d2}
T {second diode;
body on its source} -45 -190 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -70 0 0 {name=M9 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -70 0 0 {name=l3 lab=VDD12}
N 20 -70 40 -70 {}
N 40 -70 40 -115 {}
N 40 -115 20 -115 {}
N 20 -40 20 40 {}
N 20 40 20 130 {}
T {fully on once VDD12 is
absent; body on its source} -45 -40 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l4 lab=VDD12}
N 20 190 20 320 {}
N 20 160 40 160 {}
N 40 160 40 320 {}
T {clears f while VDD12 is up:
beats M11 at 1.08 V, ss -40 C} -45 190 0 1 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 90 -60 0 0 {name=C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 90 -90 90 -320 {}
N 90 -30 90 40 {}
T {lifts f with VDD33 when
both rails start together} 50 60 0 0 0.2 0.2 {}

N 20 40 380 40 {}
C {lab_wire.sym} 60 40 0 0 {name=l5 lab=f}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 1 {name=M11 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 180 -230 180 -320 {}
N 180 -200 160 -200 {}
N 160 -200 160 -320 {}
N 180 -170 180 40 {}
T {holds f high once set:
weak, so M10 can clear it} 230 -300 0 0 0.2 0.2 {}

C {devices/capa.sym} 240 160 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 240 40 240 130 {}
N 240 190 240 320 {}
T {wire} 250 215 0 0 0.2 0.2 {}

N 380 -200 380 160 {}
N 380 -200 400 -200 {}
N 380 160 400 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -200 0 0 {name=M12 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 440 -230 440 -320 {}
N 440 -200 460 -200 {}
N 460 -200 460 -320 {}
T {f inverter: weak
pull-up, low threshold} 470 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 190 440 320 {}
N 440 160 460 160 {}
N 460 160 460 320 {}
T {f inverter: strong
pull-down, low threshold} 470 215 0 0 0.2 0.2 {}
N 440 -170 440 -60 {}
N 440 -60 440 130 {}
N 440 -60 280 -60 {}
N 280 -60 280 -200 {}
N 280 -200 220 -200 {}
C {lab_wire.sym} 330 -60 0 0 {name=l6 lab=fb}

C {sg13g2_pr/sg13_lv_pmos.sym} 680 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 -230 700 -280 {}
N 700 -200 720 -200 {}
N 720 -200 720 -280 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 160 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 190 700 320 {}
N 700 160 720 160 {}
N 720 160 720 320 {}
T {input inverter,
drives M4 only} 710 -150 0 0 0.2 0.2 {}
N 600 0 640 0 {}
N 640 -200 640 160 {}
N 640 -200 660 -200 {}
N 640 160 660 160 {}
N 700 -170 700 0 {}
N 700 0 700 130 {}
N 700 0 840 0 {}
N 840 0 840 160 {}
N 840 160 860 160 {}
C {lab_wire.sym} 740 0 0 0 {name=l7 lab=inb}
C {devices/capa.sym} 780 160 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 780 0 780 130 {}
N 780 190 780 320 {}
T {wire} 790 215 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 880 160 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 190 900 320 {}
N 900 160 920 160 {}
N 920 160 920 320 {}
T {pull-down,
as M3} 870 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -200 0 1 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 900 -230 900 -320 {}
N 900 -200 880 -200 {}
N 880 -200 880 -320 {}
N 940 -200 960 -200 {}
N 960 -200 960 -100 {}
N 960 -100 1100 -100 {}
T {latch pull-up, as M5} 910 -75 0 0 0.2 0.2 {}
N 900 -170 900 0 {}
N 900 0 900 130 {}
N 900 0 990 0 {}
N 990 0 990 130 {}
N 990 190 990 320 {}
C {devices/capa.sym} 990 160 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_wire.sym} 940 0 0 0 {name=l8 lab=y}
T {wire} 1000 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -200 0 0 {name=M5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 -230 1100 -320 {}
N 1100 -200 1120 -200 {}
N 1120 -200 1120 -320 {}
N 1060 -200 1040 -200 {}
N 1040 -200 1040 -120 {}
N 1040 -120 900 -120 {}
T {latch pull-up: long and
narrow, weak against M3} 1110 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 160 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 160 0 0 {name=l9 lab=in}
N 1100 190 1100 320 {}
N 1100 160 1120 160 {}
N 1120 160 1120 320 {}
T {pull-down: 1.08 V of gate
at ss -40 C must beat
M5 by 4x or more} 1060 215 0 0 0.2 0.2 {}
N 1100 -170 1100 0 {}
N 1100 0 1100 130 {}
N 1100 0 1280 0 {}
C {lab_wire.sym} 1140 0 0 0 {name=l10 lab=x}
C {devices/capa.sym} 1180 160 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1180 0 1180 130 {}
N 1180 190 1180 320 {}
T {wire} 1190 275 0 0 0.2 0.2 {}

N 1280 -140 1280 160 {}
N 1280 -140 1320 -140 {}
N 1280 160 1320 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -250 0 0 {name=M14 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -250 0 0 {name=l11 lab=f}
N 1360 -280 1360 -320 {}
N 1360 -250 1380 -250 {}
N 1380 -250 1380 -320 {}
N 1360 -220 1360 -170 {}
C {lab_wire.sym} 1360 -195 3 1 {name=l12 lab=o1}
T {output NOR pull-up:
0.5 pF in a few ns} 1450 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -140 0 0 {name=M15 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1360 -140 1380 -140 {}
N 1380 -140 1380 -250 {}
T {NOR pull-up,
in series} 1450 -160 0 0 0.2 0.2 {}
N 1360 -110 1360 40 {}
N 1360 40 1360 130 {}
N 1360 40 1500 40 {}
N 1500 40 1500 130 {}
N 1500 40 1580 40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 160 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1360 190 1360 320 {}
N 1360 160 1380 160 {}
N 1380 160 1380 320 {}
T {NOR pull-down} 1310 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 160 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 160 0 0 {name=l13 lab=f}
N 1500 190 1500 320 {}
N 1500 160 1520 160 {}
N 1520 160 1520 320 {}
T {holds out low while
VDD12 is absent} 1440 215 0 0 0.2 0.2 {}
