v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvl_down: 0/VDD33 to 1.2 V logic; no thin-oxide gate sees more than VDD12} -100 -480 0 0 0.4 0.4 {}
T {two inverters on VDD33} -60 -400 0 0 0.3 0.3 {}
T {g5: set by VDD33} 400 -400 0 0 0.3 0.3 {}
T {latch on VDD12} 860 -400 0 0 0.3 0.3 {}
T {output} 1500 -400 0 0 0.3 0.3 {}
C {iopin.sym} -100 -320 0 1 {name=p1 lab=VDD33}
C {iopin.sym} -100 320 0 1 {name=p2 lab=VSS}
C {iopin.sym} 620 -320 0 1 {name=p3 lab=VDD12}
C {ipin.sym} -100 0 0 0 {name=p4 lab=in}
C {opin.sym} 1640 0 0 0 {name=p5 lab=out}
N -100 -320 480 -320 {}
N 620 -320 1600 -320 {}
N -100 320 1600 320 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -230 20 -320 {}
N 20 -200 40 -200 {}
N 40 -200 40 -320 {}
T {input inverter: pmos 3x nmos,
threshold near VDD33/2} 30 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 190 20 320 {}
N 20 160 40 160 {}
N 40 160 40 320 {}
N -100 0 -40 0 {}
N -40 -200 -40 160 {}
N -40 -200 -20 -200 {}
N -40 160 -20 160 {}
N 20 -170 20 0 {}
N 20 0 20 130 {}
N 20 0 200 0 {}
C {lab_wire.sym} 70 0 0 0 {name=l1 lab=inb}
C {devices/capa.sym} 100 160 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 100 0 100 130 {}
N 100 190 100 320 {}
T {wire} 80 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 -230 260 -320 {}
N 260 -200 280 -200 {}
N 280 -200 280 -320 {}
T {second inverter: both
pull-downs switch at
one threshold} 270 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 160 0 0 {name=M4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 190 260 320 {}
N 260 160 280 160 {}
N 280 160 280 320 {}
N 200 -200 200 160 {}
N 200 -200 220 -200 {}
N 200 160 220 160 {}
N 260 -170 260 0 {}
N 260 0 260 130 {}
N 260 0 400 0 {}
C {lab_wire.sym} 310 0 0 0 {name=l2 lab=inbb}
C {devices/capa.sym} 340 160 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 340 0 340 130 {}
N 340 190 340 320 {}
T {wire} 320 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 440 -120 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 0 400 -120 {}
N 400 -120 420 -120 {}
N 460 -150 460 -320 {}
N 460 -120 500 -120 {}
C {lab_pin.sym} 500 -120 0 1 {name=l3 lab=VSS}
T {follower: g5 takes two VGS
of VDD33; below about 1.3 V
the input high is VDD33
itself, no valid bias_ok} 480 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 160 0 0 {name=M13 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 160 0 0 {name=l4 lab=inb}
N 460 190 460 320 {}
N 460 160 480 160 {}
N 480 160 480 320 {}
T {clears g5} 400 220 0 0 0.2 0.2 {}
N 460 -90 460 40 {}
N 460 40 460 130 {}
N 460 40 660 40 {}
C {lab_wire.sym} 520 40 0 0 {name=l5 lab=g5}

C {sg13g2_pr/sg13_hv_nmos.sym} 580 160 0 0 {name=M17 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 160 560 240 {}
C {lab_pin.sym} 560 240 0 0 {name=l6 lab=VDD12}
N 600 130 600 40 {}
N 600 190 600 320 {}
N 600 160 620 160 {}
N 620 160 620 320 {}
T {weak sink: the only path
that empties g5 when VDD33
collapses (a few hundred nA
while out is high)} 480 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -230 720 -320 {}
N 720 -200 740 -200 {}
N 740 -200 740 -320 {}
T {inverter on VDD12: g5
reaches VDD33 less
a threshold} 750 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 0 {name=M16 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 190 720 320 {}
N 720 160 740 160 {}
N 740 160 740 320 {}
T {long: trips high, so the
shifter sets only from 1.2
to 1.6 V of VDD33 over the
corners (lvl_down_ramp)} 750 -90 0 0 0.2 0.2 {}
N 660 -200 660 160 {}
N 660 -200 680 -200 {}
N 660 160 680 160 {}
N 720 -170 720 40 {}
N 720 40 720 130 {}
N 720 40 780 40 {}
N 780 40 780 160 {}
N 780 160 800 160 {}
C {lab_wire.sym} 760 40 0 0 {name=l7 lab=nq}

C {sg13g2_pr/sg13_hv_nmos.sym} 820 160 0 0 {name=M14 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 840 130 840 60 {}
N 840 60 960 60 {}
N 840 190 840 320 {}
N 840 160 860 160 {}
N 860 160 860 320 {}
T {holds q, so out, low
until g5 is valid} 790 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 980 -200 0 1 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 960 -230 960 -320 {}
N 960 -200 940 -200 {}
N 940 -200 940 -320 {}
N 1000 -200 1020 -200 {}
N 1020 -200 1020 -100 {}
N 1020 -100 1160 -100 {}
T {latch pull-up,
as M7} 975 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -200 0 0 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 -230 1160 -320 {}
N 1160 -200 1180 -200 {}
N 1180 -200 1180 -320 {}
N 1120 -200 1100 -200 {}
N 1100 -200 1100 -120 {}
N 1100 -120 960 -120 {}
T {latch pull-up:
long, weak against
M5's lowered gate} 1170 -160 0 0 0.2 0.2 {}
N 960 -170 960 0 {}
N 960 0 960 130 {}
C {lab_wire.sym} 1000 0 0 0 {name=l8 lab=q}

C {sg13g2_pr/sg13_hv_nmos.sym} 940 160 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 160 0 0 {name=l9 lab=inb}
N 960 190 960 320 {}
N 960 160 980 160 {}
N 980 160 980 320 {}
T {thick-oxide pull-down,
as M5} 930 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 160 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 960 0 1040 0 {}
N 1040 0 1040 130 {}
N 1040 190 1040 320 {}
T {wire} 1030 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1140 160 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 160 0 0 {name=l10 lab=g5}
N 1160 190 1160 320 {}
N 1160 160 1180 160 {}
N 1180 160 1180 320 {}
T {thick-oxide pull-down:
its drain stays
within VDD12} 1100 220 0 0 0.2 0.2 {}
N 1160 -170 1160 0 {}
N 1160 0 1160 130 {}
N 1160 0 1500 0 {}
C {lab_wire.sym} 1440 0 0 0 {name=l11 lab=p}
C {devices/capa.sym} 1240 160 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1240 0 1240 130 {}
N 1240 190 1240 320 {}
T {wire} 1230 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -200 0 1 {name=M12 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -200 0 1 {name=l12 lab=VDD33}
N 1300 -230 1300 -320 {}
N 1300 -200 1280 -200 {}
N 1280 -200 1280 -320 {}
N 1300 -170 1300 -60 {}
N 1300 -60 1160 -60 {}
T {thick gate on VDD33:
with VDD33 absent it
pulls p to VDD12, so
out starts low; off once
VDD33 passes VDD12} 1320 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -200 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1560 -230 1560 -320 {}
N 1560 -200 1580 -200 {}
N 1580 -200 1580 -320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 160 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 190 1560 320 {}
N 1560 160 1580 160 {}
N 1580 160 1580 320 {}
T {output inverter:
a few logic loads} 1530 220 0 0 0.2 0.2 {}
N 1500 -200 1500 160 {}
N 1500 -200 1520 -200 {}
N 1500 160 1520 160 {}
N 1560 -170 1560 0 {}
N 1560 0 1560 130 {}
N 1560 0 1640 0 {}
