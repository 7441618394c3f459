v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bg_core} -200 -880 0 0 0.6 0.6 {}
T {Q1 and Q2: emitter followers on the VOUT tap; a = b when I*R1 = VT*ln(8)} -200 -820 0 0 0.3 0.3 {}
T {VB = VBE1 + (RA/R1)*VT*ln(8) = 1.037 V at 27 C (bg_core_alone, tt; -14 ppm/K in bg_core, tt), VOUT = VB*(1 + RTT/RTB)} -200 -790 0 0 0.3 0.3 {}
C {iopin.sym} -200 -700 0 1 {name=p1 lab=VDD33}
C {iopin.sym} -200 0 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1760 -420 0 0 {name=p3 lab=VOUT}
C {opin.sym} -60 -240 0 1 {name=p4 lab=a}
C {opin.sym} 240 -180 0 1 {name=p5 lab=b}
C {ipin.sym} 170 -640 1 0 {name=p6 lab=vcas}
C {ipin.sym} 1340 -510 0 1 {name=p7 lab=st_en}
C {iopin.sym} 880 -540 0 1 {name=p8 lab=ib_st}
N -200 -700 1240 -700 {}
N -200 0 1240 0 {}

N 20 -610 20 -700 {}
N 320 -610 320 -700 {}
T {cascodes: VCE about 0.9 V in regulation; while VOUT is parked vcas follows it (ptat_bias), so VCE stays at most 1.34 V (rows vce_park, vce_rail, vce_enable), below the 1.6 V BVceo} 440 -610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -580 0 1 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -580 -60 -580 {}
C {lab_pin.sym} -60 -580 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -580 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 -580 380 -580 {}
C {lab_pin.sym} 380 -580 0 1 {name=l2 lab=VSS}
N 60 -580 170 -580 {}
N 170 -580 280 -580 {}
N 170 -580 170 -640 {}
N 20 -550 20 -420 {}
C {lab_wire.sym} 20 -480 3 1 {name=l3 lab=c1}
N 320 -550 320 -420 {}
C {lab_wire.sym} 320 -480 3 1 {name=l4 lab=c2}

T {Q1: k = 16 single-emitter units, one mismatch draw each} -70 -450 0 1 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 40 -390 0 1 {name=Q1[15:0] model=npn13G2 spiceprefix=X Nx=1}
N 20 -390 -60 -390 {}
C {lab_pin.sym} -60 -390 0 0 {name=l5 lab=VSS}
T {Q2: 8k = 128 units} 440 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 300 -390 0 0 {name=Q2[127:0] model=npn13G2 spiceprefix=X Nx=1}
N 320 -390 380 -390 {}
C {lab_pin.sym} 380 -390 0 1 {name=l6 lab=VSS}
N 60 -390 280 -390 {}
C {lab_wire.sym} 170 -390 0 0 {name=l7 lab=vb}
N 20 -360 20 -240 {}
N 20 -240 20 -180 {}
N 20 -240 -60 -240 {}
N 320 -360 320 -300 {}
C {lab_wire.sym} 320 -330 3 1 {name=l8 lab=e2}

T {R1 6.8k, two halves at the centre of RA/RB: VT*ln(8)/R1 = 8 uA a side at 27 C (8.1 in bg_core, tt)} 460 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 320 -240 0 0 {name=R1[1:0] w=1e-6 l=12.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -270 0 0 {name=l9 lab=e2,r1m}
C {lab_pin.sym} 320 -210 0 0 {name=l10 lab=r1m,b}
N 240 -180 320 -180 {}
N 320 -180 1080 -180 {}
T {RA = RB = 48k, four units each, A B B A: RA/R1 = 7.1} 40 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 -120 0 1 {name=RA[3:0] w=1e-6 l=46.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -150 0 1 {name=l11 lab=a,ra[2:0]}
C {lab_pin.sym} 20 -90 0 1 {name=l12 lab=ra[2:0],VSS}
C {sg13g2_pr/rppd.sym} 320 -120 0 0 {name=RB[3:0] w=1e-6 l=46.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -150 0 0 {name=l13 lab=b,rb[2:0]}
C {lab_pin.sym} 320 -90 0 0 {name=l14 lab=rb[2:0],VSS}

T {tap: 3 and 19 equal units, RTT/RTB = 0.158 lifts VB = 1.037 V to 1.20 V, 1.20 V / 63k = 19 uA from VOUT} 1420 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1480 -360 0 0 {name=RTT[2:0] w=2e-6 l=22.05e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -390 0 0 {name=l15 lab=VOUT,rt[1:0]}
C {lab_pin.sym} 1480 -330 0 0 {name=l16 lab=rt[1:0],vb}
C {sg13g2_pr/rppd.sym} 1480 -240 0 0 {name=RTB[18:0] w=2e-6 l=22.05e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -270 0 0 {name=l17 lab=vb,tb[17:0]}
C {lab_pin.sym} 1480 -210 0 0 {name=l18 lab=tb[17:0],VSS}

T {start current: 1 uA from the bias, 1:5 down, 0.2 uA into b (10 mV on RB)} 880 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -600 0 1 {name=MS1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 -630 940 -700 {}
N 940 -600 920 -600 {}
N 920 -600 920 -700 {}
N 940 -570 940 -540 {}
N 940 -540 1010 -540 {}
N 1010 -540 1010 -600 {}
N 940 -540 880 -540 {}
N 980 -600 1010 -600 {}
N 1010 -600 1040 -600 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -600 0 0 {name=MS2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1080 -630 1080 -700 {}
N 1080 -600 1100 -600 {}
N 1100 -600 1100 -700 {}
N 1080 -570 1080 -510 {}
C {lab_wire.sym} 1080 -540 3 1 {name=l19 lab=ist}
T {series switch, open once VOUT is up} 1060 -430 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -480 0 1 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1080 -480 1020 -480 {}
C {lab_pin.sym} 1020 -480 0 0 {name=l20 lab=VDD33}
N 1080 -450 1080 -180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -560 0 1 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1240 -590 1240 -700 {}
N 1240 -560 1220 -560 {}
N 1220 -560 1220 -700 {}
N 1240 -530 1240 -510 {}
N 1240 -510 1240 -490 {}
N 1240 -510 1140 -510 {}
N 1140 -510 1140 -480 {}
N 1140 -480 1120 -480 {}
C {lab_wire.sym} 1190 -510 0 0 {name=l21 lab=st_enb}
N 1280 -560 1280 -510 {}
N 1280 -510 1280 -460 {}
N 1280 -510 1340 -510 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -460 0 1 {name=MI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 -430 1240 -410 {}
N 1240 -410 1240 0 {}
N 1240 -460 1220 -460 {}
N 1220 -460 1220 -410 {}
N 1220 -410 1240 -410 {}

T {speed-up across RTT, 4 pF: the tap follows fast moves of VOUT in spite of 144 bases} 1700 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1680 -360 0 1 {name=CF model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
N 1480 -420 1680 -420 {}
N 1680 -420 1760 -420 {}
N 1680 -420 1680 -390 {}
N 1680 -330 1680 -300 {}
N 1680 -300 1480 -300 {}
C {lab_wire.sym} 1580 -300 0 0 {name=l22 lab=vb}
