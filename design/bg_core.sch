v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bg_core} -560 -620 0 0 0.6 0.6 {}
T {Q1 and Q2: emitter followers on the VOUT tap; a = b when I*R1 = VT*ln(8)} -560 -560 0 0 0.3 0.3 {}
T {VB = VBE1 + (RA/R1)*VT*ln(8) = 1.037 V at 27 C (bg_core_alone, tt; -14 ppm/K in bg_core, tt), VOUT = VB*(1 + RTT/RTB)} -560 -530 0 0 0.3 0.3 {}
C {iopin.sym} -540 -460 0 0 {name=p1 lab=VDD33}
C {iopin.sym} -540 -430 0 0 {name=p2 lab=VSS}
C {iopin.sym} -540 -400 0 0 {name=p3 lab=VOUT}
C {opin.sym} -540 -370 0 0 {name=p4 lab=a}
C {opin.sym} -540 -340 0 0 {name=p5 lab=b}
C {ipin.sym} -540 -310 0 0 {name=p6 lab=vcas}
C {ipin.sym} -540 -280 0 0 {name=p7 lab=st_en}
C {iopin.sym} -540 -250 0 0 {name=p8 lab=ib_st}

T {cascodes: VCE about 0.8 V, far below BVceo} 0 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD33}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vcas}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=c1}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -400 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=VDD33}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=c2}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=VSS}

T {Q1: k = 16 single-emitter units, one mismatch draw each} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=c1}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=vb}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=a}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
T {Q2: 8k = 128 units} 300 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=Q2[127:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -230 0 1 {name=l13 lab=c2}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 320 -170 0 1 {name=l15 lab=e2}
C {lab_pin.sym} 320 -200 0 1 {name=l16 lab=VSS}

T {R1 6.8k, two halves at the centre of RA/RB: VT*ln(8)/R1 = 8 uA a side at 27 C (8.1 in bg_core, tt)} 360 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 320 -60 0 0 {name=R1[1:0] w=1e-6 l=12.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -90 0 1 {name=l17 lab=e2,r1m}
C {lab_pin.sym} 320 -30 0 1 {name=l18 lab=r1m,b}
T {RA = RB = 48k, four units each, A B B A: RA/R1 = 7.1} 40 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=RA[3:0] w=1e-6 l=46.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 70 0 1 {name=l19 lab=a,ra[2:0]}
C {lab_pin.sym} 20 130 0 1 {name=l20 lab=ra[2:0],VSS}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=RB[3:0] w=1e-6 l=46.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 70 0 1 {name=l21 lab=b,rb[2:0]}
C {lab_pin.sym} 320 130 0 1 {name=l22 lab=rb[2:0],VSS}

T {tap: 3 and 19 equal units, RTT/RTB = 0.158 lifts VB = 1.037 V to 1.20 V, 1.20 V / 63k = 19 uA from VOUT} 600 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 620 -400 0 0 {name=RTT[2:0] w=2e-6 l=22.05e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -430 0 1 {name=l23 lab=VOUT,rt[1:0]}
C {lab_pin.sym} 620 -370 0 1 {name=l24 lab=rt[1:0],vb}
C {sg13g2_pr/rppd.sym} 620 -300 0 0 {name=RTB[18:0] w=2e-6 l=22.05e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -330 0 1 {name=l25 lab=vb,tb[17:0]}
C {lab_pin.sym} 620 -270 0 1 {name=l26 lab=tb[17:0],VSS}

T {start current: 1 uA from the bias, 1:5 down, 0.2 uA into b (10 mV on RB)} 600 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MS1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l27 lab=VDD33}
C {lab_pin.sym} 580 -100 0 0 {name=l28 lab=ib_st}
C {lab_pin.sym} 620 -70 0 1 {name=l29 lab=ib_st}
C {lab_pin.sym} 620 -100 0 1 {name=l30 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MS2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l31 lab=VDD33}
C {lab_pin.sym} 780 -100 0 0 {name=l32 lab=ib_st}
C {lab_pin.sym} 820 -70 0 1 {name=l33 lab=ist}
C {lab_pin.sym} 820 -100 0 1 {name=l34 lab=VDD33}
T {series switch, open once VOUT is up} 760 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 60 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=ist}
C {lab_pin.sym} 780 60 0 0 {name=l36 lab=st_enb}
C {lab_pin.sym} 820 90 0 1 {name=l37 lab=b}
C {lab_pin.sym} 820 60 0 1 {name=l38 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l39 lab=VDD33}
C {lab_pin.sym} 980 -100 0 0 {name=l40 lab=st_en}
C {lab_pin.sym} 1020 -70 0 1 {name=l41 lab=st_enb}
C {lab_pin.sym} 1020 -100 0 1 {name=l42 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l43 lab=st_enb}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=st_en}
C {lab_pin.sym} 1020 30 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l46 lab=VSS}

T {speed-up across RTT, 4 pF: the tap follows fast moves of VOUT in spite of 144 bases} 1600 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -60 0 0 {name=CF model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -90 0 1 {name=l55 lab=VOUT}
C {lab_pin.sym} 1600 -30 0 1 {name=l56 lab=vb}
