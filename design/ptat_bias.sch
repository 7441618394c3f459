v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_bias: dVBE/R self-bias, PTAT and zero-TC sinks, vcas, vcm, bias_ok} -1400 -600 0 0 0.5 0.5 {}
T {dVBE/R core} -1320 -480 0 0 0.3 0.3 {}
T {start-up} 160 -480 0 0 0.3 0.3 {}
T {cascoded sinks: 1 uA PTAT each, iz = PTAT + CTAT part} 560 -480 0 0 0.3 0.3 {}
C {iopin.sym} -1400 -400 0 1 {name=pin0 lab=VDD33}
C {iopin.sym} -1400 400 0 1 {name=pin1 lab=VSS}
C {ipin.sym} -1320 2900 0 0 {name=pin2 lab=en_h}
C {iopin.sym} 820 -300 1 0 {name=pin3 lab=ib_tail}
C {iopin.sym} 1020 -300 1 0 {name=pin4 lab=ib_s2}
C {iopin.sym} 1220 -300 1 0 {name=pin5 lab=ib_out}
C {iopin.sym} 1420 -300 1 0 {name=pin6 lab=ib_sd}
C {iopin.sym} 1620 -300 1 0 {name=pin7 lab=ib_st}
C {iopin.sym} 1820 -300 1 0 {name=pin8 lab=iz_dac}
C {opin.sym} -700 790 0 0 {name=pin9 lab=vcas}
C {opin.sym} -580 1120 0 0 {name=pin10 lab=vcm}
C {opin.sym} 140 2900 0 0 {name=pin11 lab=bias_ok_h}
N -1400 -400 2140 -400 {}
N -1400 400 2140 400 {}

N -1320 100 -380 100 {}
C {lab_wire.sym} -460 100 0 0 {name=l1 lab=e8}
T {Q2a-h: core 8x, eight Nx=1 units} -1320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1300 180 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
N -1280 150 -1280 100 {}
N -1320 180 -1320 100 {}
N -1280 210 -1280 400 {}
N -1280 180 -1260 180 {}
N -1260 180 -1260 400 {}
C {sg13g2_pr/npn13G2.sym} -1200 180 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
N -1180 150 -1180 100 {}
N -1220 180 -1220 100 {}
N -1180 210 -1180 400 {}
N -1180 180 -1160 180 {}
N -1160 180 -1160 400 {}
C {sg13g2_pr/npn13G2.sym} -1100 180 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
N -1080 150 -1080 100 {}
N -1120 180 -1120 100 {}
N -1080 210 -1080 400 {}
N -1080 180 -1060 180 {}
N -1060 180 -1060 400 {}
C {sg13g2_pr/npn13G2.sym} -1000 180 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
N -980 150 -980 100 {}
N -1020 180 -1020 100 {}
N -980 210 -980 400 {}
N -980 180 -960 180 {}
N -960 180 -960 400 {}
C {sg13g2_pr/npn13G2.sym} -900 180 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1}
N -880 150 -880 100 {}
N -920 180 -920 100 {}
N -880 210 -880 400 {}
N -880 180 -860 180 {}
N -860 180 -860 400 {}
C {sg13g2_pr/npn13G2.sym} -800 180 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1}
N -780 150 -780 100 {}
N -820 180 -820 100 {}
N -780 210 -780 400 {}
N -780 180 -760 180 {}
N -760 180 -760 400 {}
C {sg13g2_pr/npn13G2.sym} -700 180 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1}
N -680 150 -680 100 {}
N -720 180 -720 100 {}
N -680 210 -680 400 {}
N -680 180 -660 180 {}
N -660 180 -660 400 {}
C {sg13g2_pr/npn13G2.sym} -600 180 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1}
N -580 150 -580 100 {}
N -620 180 -620 100 {}
N -580 210 -580 400 {}
N -580 180 -560 180 {}
N -560 180 -560 400 {}

C {sg13g2_pr/rppd.sym} -380 0 0 0 {name=R1 w=0.5e-6 l=226u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -380 30 -380 100 {}
N -380 -70 -380 -30 {}
C {lab_wire.sym} -380 -50 3 1 {name=l2 lab=s2}
T {dVBE/R:
55 mV / 0.5 uA} -400 0 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -620 -280 0 0 {name=MPD l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -640 -280 0 0 {name=l3 lab=en_h}
N -600 -310 -600 -400 {}
N -600 -280 -580 -280 {}
N -580 -280 -580 -400 {}
N -600 -250 -600 -220 {}
N -600 -220 -380 -220 {}
C {lab_wire.sym} -500 -220 0 0 {name=l4 lab=pg}
T {off: pmos gates
to VDD33} -660 -240 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -360 -280 0 1 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -380 -310 -380 -400 {}
N -380 -280 -400 -280 {}
N -400 -280 -400 -400 {}
N -380 -250 -380 -220 {}
N -380 -220 -380 -130 {}
N -380 -220 -280 -220 {}
N -280 -220 -280 -280 {}
N -340 -280 -280 -280 {}
N -280 -280 -220 -280 {}
T {core mirror diode, 0.5 uA;
long L for low lambda error} -400 -200 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -280 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -180 -310 -180 -400 {}
N -180 -280 -160 -280 {}
N -160 -280 -160 -400 {}
N -180 -250 -180 -210 {}
N -180 -210 -180 -160 {}
N -180 -160 -180 -130 {}
T {core mirror output,
equal to MP1} -150 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 -100 0 1 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -380 -100 -440 -100 {}
C {lab_pin.sym} -440 -100 0 0 {name=l5 lab=VSS}
N -340 -100 -260 -100 {}
N -260 -100 -220 -100 {}
T {equal to MN1; bulk at VSS
as MN1, sources equal} -470 -150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -180 -100 -120 -100 {}
C {lab_pin.sym} -120 -100 0 1 {name=l6 lab=VSS}
N -180 -160 -260 -160 {}
N -260 -160 -260 -100 {}
T {core pair, weak inversion:
sources track to a few mV} -150 -60 0 0 0.2 0.2 {}
N -180 -210 80 -210 {}
C {lab_wire.sym} -100 -210 0 0 {name=l7 lab=ng}
N -180 -70 -180 40 {}
N -180 40 -180 100 {}
N -180 100 -180 150 {}
C {lab_wire.sym} -180 20 3 1 {name=l8 lab=s1}
C {sg13g2_pr/npn13G2.sym} -200 180 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N -220 180 -240 180 {}
N -240 180 -240 100 {}
N -240 100 -180 100 {}
N -180 210 -180 400 {}
N -180 180 -160 180 {}
N -160 180 -160 400 {}
T {core 1x} -150 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 60 -100 0 0 {name=MND1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -100 0 0 {name=l9 lab=en_b}
N 80 -130 80 -210 {}
N 80 -70 80 -40 {}
C {lab_pin.sym} 80 -40 0 1 {name=l10 lab=VSS}
N 80 -100 140 -100 {}
C {lab_pin.sym} 140 -100 0 1 {name=l11 lab=VSS}
T {off: core nmos
gates low} 90 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 -280 0 0 {name=MS2 l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -280 0 0 {name=l12 lab=en_b}
N 220 -310 220 -400 {}
N 220 -280 240 -280 {}
N 240 -280 240 -400 {}
N 220 -250 220 -40 {}
N 220 -40 220 40 {}
N 220 40 220 150 {}
C {lab_wire.sym} 300 -40 0 0 {name=l13 lab=stx}
T {start-up pull-up,
about 0.2 uA: long L} 250 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 180 0 0 {name=MS3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 180 0 0 {name=l14 lab=ngr}
N 220 210 220 400 {}
N 220 180 240 180 {}
N 240 180 240 400 {}
T {kills start-up: sinks 1 uA
once biased, 4x the pull-up} 190 240 0 1 0.2 0.2 {}
N 220 -40 400 -40 {}
N 400 -40 400 0 {}
N 400 0 420 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 460 -30 460 -60 {}
C {lab_pin.sym} 460 -60 0 1 {name=l15 lab=pg}
N 460 30 460 60 {}
N 460 0 480 0 {}
N 480 0 480 60 {}
N 480 60 460 60 {}
C {lab_pin.sym} 460 60 0 0 {name=l16 lab=VSS}
T {start-up: pulls the pmos gates
down while stx is high} 350 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=MND3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l17 lab=en_b}
N 320 90 320 40 {}
N 320 40 220 40 {}
N 320 150 320 400 {}
N 320 120 340 120 {}
N 340 120 340 400 {}
T {off: start-up
node held low} 350 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 620 -280 0 0 {name=MP3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -280 0 0 {name=l18 lab=pg}
N 640 -310 640 -400 {}
N 640 -280 660 -280 {}
N 660 -280 660 -400 {}
N 640 -250 640 -200 {}
N 640 -200 640 -120 {}
N 640 -200 560 -200 {}
N 560 -200 560 60 {}
N 560 60 560 300 {}
N 560 300 1780 300 {}
C {lab_wire.sym} 600 -200 0 0 {name=l19 lab=ngr}
T {copy of core
current, 0.5 uA} 590 -330 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 140 0 0 {name=MND2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 140 0 0 {name=l20 lab=en_b}
N 520 110 520 60 {}
N 520 60 560 60 {}
N 520 170 520 400 {}
N 520 140 540 140 {}
N 540 140 540 400 {}
T {off: sink gates low,
all outputs zero} 470 200 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -90 0 0 {name=MNR l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 -90 600 -160 {}
N 640 -90 700 -90 {}
C {lab_pin.sym} 700 -90 0 1 {name=l21 lab=VSS}
T {reference cascode:
MN0 sees the same
VDS as the sinks} 650 -50 0 0 0.2 0.2 {}
N 640 -60 640 150 {}
C {lab_wire.sym} 640 100 3 1 {name=l22 lab=d0}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 180 0 0 {name=MN0 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 180 600 300 {}
N 640 210 640 400 {}
N 640 180 660 180 {}
N 660 180 660 400 {}
T {sink reference
diode, 0.5 uA} 670 230 0 0 0.2 0.2 {}
N 600 -160 1780 -160 {}
C {lab_wire.sym} 720 -160 0 0 {name=l23 lab=vx}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 -90 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 -90 780 -160 {}
N 820 -120 820 -300 {}
N 820 -90 880 -90 {}
C {lab_pin.sym} 880 -90 0 1 {name=l24 lab=VSS}
N 820 -60 820 150 {}
C {lab_wire.sym} 820 60 3 1 {name=l25 lab=o1}
T {cascode, gate on vx:
flat from 1.5 V up} 850 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 180 0 0 {name=MO1 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 180 780 300 {}
N 820 210 820 400 {}
N 820 180 840 180 {}
N 840 180 840 400 {}
T {1 uA PTAT sink:
two fingers of MN0} 850 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -90 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 -90 980 -160 {}
N 1020 -120 1020 -300 {}
N 1020 -90 1080 -90 {}
C {lab_pin.sym} 1080 -90 0 1 {name=l26 lab=VSS}
N 1020 -60 1020 150 {}
C {lab_wire.sym} 1020 60 3 1 {name=l27 lab=o2}
T {cascode} 1050 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 180 0 0 {name=MO2 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 180 980 300 {}
N 1020 210 1020 400 {}
N 1020 180 1040 180 {}
N 1040 180 1040 400 {}
T {1 uA PTAT sink} 1050 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -90 0 0 {name=MC3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 -90 1180 -160 {}
N 1220 -120 1220 -300 {}
N 1220 -90 1280 -90 {}
C {lab_pin.sym} 1280 -90 0 1 {name=l28 lab=VSS}
N 1220 -60 1220 150 {}
C {lab_wire.sym} 1220 60 3 1 {name=l29 lab=o3}
T {cascode} 1250 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 180 0 0 {name=MO3 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 180 1180 300 {}
N 1220 210 1220 400 {}
N 1220 180 1240 180 {}
N 1240 180 1240 400 {}
T {1 uA PTAT sink} 1250 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -90 0 0 {name=MC4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 -90 1380 -160 {}
N 1420 -120 1420 -300 {}
N 1420 -90 1480 -90 {}
C {lab_pin.sym} 1480 -90 0 1 {name=l30 lab=VSS}
N 1420 -60 1420 150 {}
C {lab_wire.sym} 1420 60 3 1 {name=l31 lab=o4}
T {cascode} 1450 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 180 0 0 {name=MO4 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 180 1380 300 {}
N 1420 210 1420 400 {}
N 1420 180 1440 180 {}
N 1440 180 1440 400 {}
T {1 uA PTAT sink} 1450 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -90 0 0 {name=MC5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 -90 1580 -160 {}
N 1620 -120 1620 -300 {}
N 1620 -90 1680 -90 {}
C {lab_pin.sym} 1680 -90 0 1 {name=l32 lab=VSS}
N 1620 -60 1620 150 {}
C {lab_wire.sym} 1620 60 3 1 {name=l33 lab=o5}
T {cascode} 1650 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 180 0 0 {name=MO5 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 180 1580 300 {}
N 1620 210 1620 400 {}
N 1620 180 1640 180 {}
N 1640 180 1640 400 {}
T {1 uA PTAT sink} 1650 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -90 0 0 {name=MCZ l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1780 -90 1780 -160 {}
N 1820 -120 1820 -300 {}
N 1820 -90 1880 -90 {}
C {lab_pin.sym} 1880 -90 0 1 {name=l34 lab=VSS}
N 1820 -60 1820 150 {}
C {lab_wire.sym} 1820 60 3 1 {name=l35 lab=oz}
T {cascode} 1850 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 180 0 0 {name=MOZ l=4u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1780 180 1780 300 {}
N 1820 210 1820 400 {}
N 1820 180 1840 180 {}
N 1840 180 1840 400 {}
T {PTAT part of iz,
about 0.35 uA} 1850 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -90 0 0 {name=MN3 l=4u w=2.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -90 0 0 {name=l36 lab=ng}
N 2020 -120 2020 -220 {}
N 2020 -220 1820 -220 {}
N 2020 -90 2080 -90 {}
C {lab_pin.sym} 2080 -90 0 1 {name=l37 lab=VSS}
N 2020 -60 2020 120 {}
C {lab_wire.sym} 2020 40 3 1 {name=l38 lab=sz}
T {CTAT part of iz: source
copies VBE1 at MN1 density} 2050 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 150 0 0 {name=R2 w=0.5e-6 l=1960u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2020 180 2020 400 {}
T {CTAT part: VBE / R2,
about 0.55 uA} 2000 240 0 1 0.2 0.2 {}

T {park follower: while VOUT is parked vcas follows it, so the core's VCE stays low} 1000 520 0 0 0.3 0.3 {}
N 1000 600 1700 600 {}
C {lab_pin.sym} 1000 600 0 0 {name=l140 lab=VDD33}
N 1000 1400 1700 1400 {}
C {lab_pin.sym} 1000 1400 0 0 {name=l141 lab=VSS}
C {ipin.sym} 1000 1120 0 0 {name=pin12 lab=VOUT}
C {ipin.sym} 1000 1040 0 0 {name=pin13 lab=park_h}

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 720 0 0 {name=MPR l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 720 0 0 {name=l142 lab=pg}
N 1120 690 1120 600 {}
N 1120 720 1140 720 {}
N 1140 720 1140 600 {}
N 1120 750 1120 900 {}
T {fg pull-up, 1/8 of MP4's W/L:
about 60 nA, so fg climbs some
60 mV/us on CBS after release} 1150 740 0 0 0.2 0.2 {}
N 1120 900 1520 900 {}
C {lab_wire.sym} 1220 900 0 0 {name=l143 lab=fg}

C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1040 0 0 {name=MNG l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1000 1040 1280 1040 {}
N 1320 1010 1320 900 {}
N 1320 1070 1320 1120 {}
N 1320 1040 1340 1040 {}
N 1340 1040 1340 1400 {}
T {parked: fg = VOUT} 1350 1060 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1440 1000 0 0 {name=CBS model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 1440 970 1440 900 {}
N 1440 1030 1440 1120 {}
N 1000 1120 1440 1120 {}
T {1 pF: from release fg
rides on VOUT, plus the ramp} 1450 1130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1540 900 0 0 {name=MPF l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1560 870 1560 780 {}
N 1560 900 1600 900 {}
N 1600 900 1600 820 {}
N 1600 820 1560 820 {}
C {lab_pin.sym} 1560 780 0 1 {name=l144 lab=vcas}
N 1560 930 1560 1000 {}
C {lab_pin.sym} 1560 1000 0 1 {name=l145 lab=vx}
T {follower, well on vcas: vcas = fg + |VGS|,
about 1.1 V parked; MP4's 0.5 uA passes
on to vx, so vx and vcm keep their current.
Off in regulation (fg at VDD33)} 1610 930 0 0 0.2 0.2 {}

T {vcas and vcm} -1100 520 0 0 0.3 0.3 {}
T {comparator references: replicas of the core} -480 520 0 0 0.3 0.3 {}
N -1400 600 900 600 {}
C {lab_pin.sym} -1400 600 0 0 {name=l40 lab=VDD33}
N -1400 1400 900 1400 {}
C {lab_pin.sym} -1400 1400 0 0 {name=l41 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} -820 720 0 0 {name=MP4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -840 720 0 0 {name=l42 lab=pg}
N -800 690 -800 600 {}
N -800 720 -780 720 {}
N -780 720 -780 600 {}
N -800 750 -800 790 {}
N -800 790 -800 820 {}
N -800 790 -700 790 {}
T {stack current 0.5 uA} -880 670 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 850 0 0 {name=MNC l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -840 850 -860 850 {}
N -860 850 -860 790 {}
N -860 790 -800 790 {}
N -800 850 -740 850 {}
C {lab_pin.sym} -740 850 0 1 {name=l43 lab=VSS}
T {vcas diode: 4x the cascode density,
so cascode sources sit above vx} -880 840 0 1 0.2 0.2 {}
N -800 880 -800 900 {}
N -800 900 -800 920 {}
N -800 900 -700 900 {}
C {lab_pin.sym} -700 900 0 1 {name=l44 lab=vx}
C {sg13g2_pr/rppd.sym} -800 950 0 0 {name=R3 w=0.5e-6 l=300u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {vx = VBE + PTAT,
near zero TC} -880 940 0 1 0.2 0.2 {}
N -800 980 -800 1000 {}
N -800 1000 -800 1020 {}
C {sg13g2_pr/npn13G2.sym} -820 1050 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
N -840 1050 -860 1050 {}
N -860 1050 -860 1000 {}
N -860 1000 -800 1000 {}
C {lab_wire.sym} -830 1000 0 0 {name=l45 lab=x2}
N -800 1050 -740 1050 {}
C {lab_pin.sym} -740 1050 0 1 {name=l46 lab=VSS}
T {stack VBE} -880 1040 0 1 0.2 0.2 {}
N -800 1080 -800 1120 {}
N -800 1120 -800 1140 {}
N -800 1120 -660 1120 {}
N -660 1120 -580 1120 {}
C {lab_wire.sym} -740 1120 0 0 {name=l47 lab=vcm}
C {sg13g2_pr/rppd.sym} -800 1170 0 0 {name=R4 w=0.5e-6 l=1349u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -800 1200 -800 1400 {}
T {vcm = 0.5 uA x 680k,
replica of node a} -880 1160 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -660 1170 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N -660 1120 -660 1140 {}
N -660 1200 -660 1400 {}
T {1 pF: quiets
switch kicks} -650 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -320 720 0 0 {name=MP5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -340 720 0 0 {name=l48 lab=pg}
N -300 690 -300 600 {}
N -300 720 -280 720 {}
N -280 720 -280 600 {}
N -300 750 -300 790 {}
N -300 790 -300 820 {}
N -300 790 -220 790 {}
C {lab_pin.sym} -220 790 0 1 {name=l49 lab=vr}
T {replica 0.25 uA} -270 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 850 0 0 {name=R9 w=0.5e-6 l=3482u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {vr = VBE + PTAT, near zero TC:
divider reference, needs only 1.3 V} -380 840 0 1 0.2 0.2 {}
N -300 880 -300 900 {}
N -300 900 -300 940 {}
N -300 900 -220 900 {}
C {lab_pin.sym} -220 900 0 1 {name=l50 lab=va}
C {sg13g2_pr/npn13G2.sym} -320 970 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
N -340 970 -360 970 {}
N -360 970 -360 900 {}
N -360 900 -300 900 {}
N -300 1000 -300 1400 {}
N -300 970 -280 970 {}
N -280 970 -280 1400 {}
T {replica 1x} -380 960 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -20 720 0 0 {name=MP6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 720 0 0 {name=l51 lab=pg}
N 0 690 0 600 {}
N 0 720 20 720 {}
N 20 720 20 600 {}
N 0 750 0 790 {}
N 0 790 0 820 {}
N 0 790 80 790 {}
C {lab_pin.sym} 80 790 0 1 {name=l52 lab=vb}
T {replica 0.25 uA} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 850 0 0 {name=R5 w=0.5e-6 l=540u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1.25 x dVBE / 0.25 uA:
crosses at 80% current} -20 960 0 1 0.2 0.2 {}
N 0 880 0 940 {}
N 0 940 820 940 {}
C {lab_wire.sym} 40 940 0 0 {name=l53 lab=eb}
T {QBa-h: replica 8x unit, eight Nx=1 units} 100 880 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 1020 0 0 {name=QBa model=npn13G2 spiceprefix=X Nx=1}
N 120 990 120 940 {}
N 80 1020 80 940 {}
N 120 1050 120 1400 {}
N 120 1020 140 1020 {}
N 140 1020 140 1400 {}
C {sg13g2_pr/npn13G2.sym} 200 1020 0 0 {name=QBb model=npn13G2 spiceprefix=X Nx=1}
N 220 990 220 940 {}
N 180 1020 180 940 {}
N 220 1050 220 1400 {}
N 220 1020 240 1020 {}
N 240 1020 240 1400 {}
C {sg13g2_pr/npn13G2.sym} 300 1020 0 0 {name=QBc model=npn13G2 spiceprefix=X Nx=1}
N 320 990 320 940 {}
N 280 1020 280 940 {}
N 320 1050 320 1400 {}
N 320 1020 340 1020 {}
N 340 1020 340 1400 {}
C {sg13g2_pr/npn13G2.sym} 400 1020 0 0 {name=QBd model=npn13G2 spiceprefix=X Nx=1}
N 420 990 420 940 {}
N 380 1020 380 940 {}
N 420 1050 420 1400 {}
N 420 1020 440 1020 {}
N 440 1020 440 1400 {}
C {sg13g2_pr/npn13G2.sym} 500 1020 0 0 {name=QBe model=npn13G2 spiceprefix=X Nx=1}
N 520 990 520 940 {}
N 480 1020 480 940 {}
N 520 1050 520 1400 {}
N 520 1020 540 1020 {}
N 540 1020 540 1400 {}
C {sg13g2_pr/npn13G2.sym} 600 1020 0 0 {name=QBf model=npn13G2 spiceprefix=X Nx=1}
N 620 990 620 940 {}
N 580 1020 580 940 {}
N 620 1050 620 1400 {}
N 620 1020 640 1020 {}
N 640 1020 640 1400 {}
C {sg13g2_pr/npn13G2.sym} 700 1020 0 0 {name=QBg model=npn13G2 spiceprefix=X Nx=1}
N 720 990 720 940 {}
N 680 1020 680 940 {}
N 720 1050 720 1400 {}
N 720 1020 740 1020 {}
N 740 1020 740 1400 {}
C {sg13g2_pr/npn13G2.sym} 800 1020 0 0 {name=QBh model=npn13G2 spiceprefix=X Nx=1}
N 820 990 820 940 {}
N 780 1020 780 940 {}
N 820 1050 820 1400 {}
N 820 1020 840 1020 {}
N 840 1020 840 1400 {}

T {current comparator: bias reached (cc)} -1300 1520 0 0 0.3 0.3 {}
T {supply comparator: VDD33 high enough (cv)} -600 1520 0 0 0.3 0.3 {}
T {VDD33 divider} 160 1520 0 0 0.3 0.3 {}
N -1400 1600 760 1600 {}
C {lab_pin.sym} -1400 1600 0 0 {name=l60 lab=VDD33}
N -1400 2400 760 2400 {}
C {lab_pin.sym} -1400 2400 0 0 {name=l61 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} -1100 1720 0 0 {name=MPTc l=4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 1720 0 0 {name=l62 lab=pg}
N -1080 1690 -1080 1600 {}
N -1080 1720 -1060 1720 {}
N -1060 1720 -1060 1600 {}
N -1080 1750 -1080 1800 {}
N -1180 1800 -1080 1800 {}
N -1080 1800 -980 1800 {}
C {lab_wire.sym} -1130 1800 0 0 {name=l63 lab=tc}
T {tail 0.1 uA} -1050 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 1860 0 0 {name=MPBc l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1220 1860 0 0 {name=l64 lab=va}
N -1180 1830 -1180 1800 {}
N -1180 1860 -1160 1860 {}
N -1160 1860 -1160 1800 {}
N -1180 1890 -1180 2060 {}
N -1180 2060 -1180 2090 {}
T {pair, own well; 32 um2 a side: the
mismatch of 4 um2 ate the 10 mV margin} -1230 1900 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 1860 0 1 {name=MPAc l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -940 1860 0 1 {name=l65 lab=vb}
N -980 1830 -980 1800 {}
N -980 1860 -1000 1860 {}
N -1000 1860 -1000 1800 {}
N -980 1890 -980 2000 {}
N -980 2000 -980 2090 {}
T {pair, own well;
output side} -970 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 2120 0 1 {name=MNMc l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1180 2150 -1180 2400 {}
N -1180 2120 -1200 2120 {}
N -1200 2120 -1200 2400 {}
N -1140 2120 -1080 2120 {}
N -1080 2120 -1020 2120 {}
N -1180 2060 -1080 2060 {}
N -1080 2060 -1080 2120 {}
C {lab_wire.sym} -1130 2060 0 0 {name=l66 lab=mc}
T {mirror load diode} -1210 2180 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 2120 0 0 {name=MNOc l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -980 2150 -980 2400 {}
N -980 2120 -960 2120 {}
N -960 2120 -960 2400 {}
T {load
output} -955 2180 0 0 0.2 0.2 {}
N -980 2000 -900 2000 {}
N -900 2000 -900 2120 {}
N -900 2120 -880 2120 {}
C {lab_wire.sym} -940 2000 0 0 {name=l67 lab=oc}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 1720 0 0 {name=MPLc l=4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -880 1720 0 0 {name=l68 lab=pg}
N -840 1690 -840 1600 {}
N -840 1720 -820 1720 {}
N -820 1720 -820 1600 {}
N -840 1750 -840 1950 {}
N -840 1950 -840 2090 {}
T {second stage
load 0.1 uA} -815 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -860 2120 0 0 {name=MNSc l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -840 2150 -840 2400 {}
N -840 2120 -820 2120 {}
N -820 2120 -820 2400 {}
T {second stage} -815 2180 0 0 0.2 0.2 {}
N -840 1950 -680 1950 {}
C {lab_wire.sym} -760 1950 0 0 {name=l69 lab=cc}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 2120 0 0 {name=MNEc l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -720 2120 0 0 {name=l70 lab=en_b}
N -680 2090 -680 1950 {}
N -680 2150 -680 2400 {}
N -680 2120 -660 2120 {}
N -660 2120 -660 2400 {}
T {off: held low} -655 2180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -400 1720 0 0 {name=MPTv l=4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -420 1720 0 0 {name=l72 lab=pg}
N -380 1690 -380 1600 {}
N -380 1720 -360 1720 {}
N -360 1720 -360 1600 {}
N -380 1750 -380 1800 {}
N -480 1800 -380 1800 {}
N -380 1800 -280 1800 {}
C {lab_wire.sym} -430 1800 0 0 {name=l73 lab=tv}
T {tail 0.1 uA} -350 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 1860 0 0 {name=MPBv l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -520 1860 0 0 {name=l74 lab=vr}
N -480 1830 -480 1800 {}
N -480 1860 -460 1860 {}
N -460 1860 -460 1800 {}
N -480 1890 -480 2060 {}
N -480 2060 -480 2090 {}
T {pair, own well} -530 1900 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 1860 0 1 {name=MPAv l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -240 1860 0 1 {name=l75 lab=tap}
N -280 1830 -280 1800 {}
N -280 1860 -300 1860 {}
N -300 1860 -300 1800 {}
N -280 1890 -280 2000 {}
N -280 2000 -280 2090 {}
T {pair, own well;
output side} -270 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 2120 0 1 {name=MNMv l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -480 2150 -480 2400 {}
N -480 2120 -500 2120 {}
N -500 2120 -500 2400 {}
N -440 2120 -380 2120 {}
N -380 2120 -320 2120 {}
N -480 2060 -380 2060 {}
N -380 2060 -380 2120 {}
C {lab_wire.sym} -430 2060 0 0 {name=l76 lab=mv}
T {mirror load diode} -510 2240 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 2120 0 0 {name=MNOv l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 2150 -280 2400 {}
N -280 2120 -260 2120 {}
N -260 2120 -260 2400 {}
T {load
output} -255 2180 0 0 0.2 0.2 {}
N -280 2000 -200 2000 {}
N -200 2000 -200 2120 {}
N -200 2120 -180 2120 {}
C {lab_wire.sym} -240 2000 0 0 {name=l77 lab=ov}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 1720 0 0 {name=MPLv l=4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1720 0 0 {name=l78 lab=pg}
N -140 1690 -140 1600 {}
N -140 1720 -120 1720 {}
N -120 1720 -120 1600 {}
N -140 1750 -140 1950 {}
N -140 1950 -140 2090 {}
T {second stage
load 0.1 uA} -115 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 2120 0 0 {name=MNSv l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -140 2150 -140 2400 {}
N -140 2120 -120 2120 {}
N -120 2120 -120 2400 {}
T {second stage} -115 2180 0 0 0.2 0.2 {}
N -140 1950 20 1950 {}
C {lab_wire.sym} -60 1950 0 0 {name=l79 lab=cv}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2120 0 0 {name=MNEv l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2120 0 0 {name=l80 lab=en_b}
N 20 2090 20 1950 {}
N 20 2150 20 2400 {}
N 20 2120 40 2120 {}
N 40 2120 40 2400 {}
T {off: held low} 45 2180 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 300 1680 0 0 {name=R6 w=0.5e-6 l=3899u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 1650 300 1600 {}
N 300 1710 300 1735 {}
N 300 1735 300 1760 {}
N 300 1735 220 1735 {}
C {lab_pin.sym} 220 1735 0 0 {name=l81 lab=tap}
T {divider top} 280 1660 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1790 0 0 {name=R7 w=0.5e-6 l=2581u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider bottom} 280 1780 0 1 0.2 0.2 {}
N 300 1820 300 1850 {}
N 300 1850 300 1880 {}
N 300 1850 540 1850 {}
N 540 1850 540 1880 {}
C {lab_wire.sym} 400 1850 0 0 {name=l82 lab=dh}
C {sg13g2_pr/rppd.sym} 300 1910 0 0 {name=R8 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {hysteresis, in while
bias_ok is high} 280 1900 0 1 0.2 0.2 {}
N 300 1940 300 1980 {}
N 300 1980 300 2060 {}
N 300 1980 540 1980 {}
N 540 1980 540 1940 {}
C {lab_wire.sym} 400 1980 0 0 {name=l83 lab=dv}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1910 0 0 {name=MNH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1910 0 0 {name=l84 lab=ok_b}
N 540 1910 600 1910 {}
C {lab_pin.sym} 600 1910 0 1 {name=l85 lab=VSS}
T {shorts R8 while
bias_ok is low} 570 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 2090 0 0 {name=MNDV l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2090 0 0 {name=l86 lab=en_h}
N 300 2120 300 2400 {}
N 300 2090 320 2090 {}
N 320 2090 320 2400 {}
T {divider off
with en_h} 330 2130 0 0 0.2 0.2 {}

T {en_b inverter} -1300 2520 0 0 0.3 0.3 {}
T {bias_ok: nand3 (en_h, cv, cc), nor2 with stx (start-up active), buffer, output driver} -940 2520 0 0 0.3 0.3 {}
N -1400 2600 200 2600 {}
C {lab_pin.sym} -1400 2600 0 0 {name=l90 lab=VDD33}
N -1400 3200 200 3200 {}
C {lab_pin.sym} -1400 3200 0 0 {name=l91 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} -1200 2720 0 0 {name=MEP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1180 2690 -1180 2600 {}
N -1180 2720 -1160 2720 {}
N -1160 2720 -1160 2600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 3080 0 0 {name=MEN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1180 3110 -1180 3200 {}
N -1180 3080 -1160 3080 {}
N -1160 3080 -1160 3200 {}
N -1320 2900 -1240 2900 {}
N -1240 2720 -1240 3080 {}
N -1240 2720 -1220 2720 {}
N -1240 3080 -1220 3080 {}
N -1180 2750 -1180 2900 {}
N -1180 2900 -1180 3050 {}
N -1180 2900 -1080 2900 {}
C {lab_pin.sym} -1080 2900 0 1 {name=l92 lab=en_b}
T {static} -1150 2960 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -900 2720 0 0 {name=ML1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -920 2720 0 0 {name=l93 lab=en_h}
N -880 2690 -880 2600 {}
N -880 2720 -860 2720 {}
N -860 2720 -860 2600 {}
N -880 2750 -880 2780 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 2720 0 0 {name=ML2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -800 2720 0 0 {name=l94 lab=cv}
N -760 2690 -760 2600 {}
N -760 2720 -740 2720 {}
N -740 2720 -740 2600 {}
N -760 2750 -760 2780 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 2720 0 0 {name=ML3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 2720 0 0 {name=l95 lab=cc}
N -640 2690 -640 2600 {}
N -640 2720 -620 2720 {}
N -620 2720 -620 2600 {}
N -640 2750 -640 2780 {}
N -880 2780 -640 2780 {}
N -640 2780 -500 2780 {}
N -640 2780 -640 2830 {}
C {lab_wire.sym} -570 2780 0 0 {name=l96 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 2860 0 0 {name=ML4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 2860 0 0 {name=l97 lab=en_h}
N -640 2860 -580 2860 {}
C {lab_pin.sym} -580 2860 0 1 {name=l98 lab=VSS}
N -640 2890 -640 2930 {}
C {lab_wire.sym} -640 2910 0 0 {name=l99 lab=k1}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 2960 0 0 {name=ML5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 2960 0 0 {name=l100 lab=cv}
N -640 2960 -580 2960 {}
C {lab_pin.sym} -580 2960 0 1 {name=l101 lab=VSS}
N -640 2990 -640 3030 {}
C {lab_wire.sym} -640 3010 0 0 {name=l102 lab=k2}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 3060 0 0 {name=ML6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 3060 0 0 {name=l103 lab=cc}
N -640 3090 -640 3200 {}
N -640 3060 -620 3060 {}
N -620 3060 -620 3200 {}
T {nand3} -900 2640 0 0 0.2 0.2 {}

N -500 2720 -500 3060 {}
N -500 2720 -420 2720 {}
N -500 3060 -420 3060 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 2720 0 0 {name=ML7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -380 2690 -380 2600 {}
N -380 2720 -360 2720 {}
N -360 2720 -360 2600 {}
N -380 2750 -380 2790 {}
C {lab_wire.sym} -380 2770 0 0 {name=l104 lab=k3}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 2820 0 0 {name=ML8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -420 2820 0 0 {name=l105 lab=stx}
N -380 2820 -320 2820 {}
C {lab_pin.sym} -320 2820 0 1 {name=l106 lab=VDD33}
N -380 2850 -380 2920 {}
N -380 2920 -380 3030 {}
N -380 2920 -260 2920 {}
N -260 2920 -180 2920 {}
N -260 2920 -260 3030 {}
C {lab_wire.sym} -220 2920 0 0 {name=l107 lab=okr}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 3060 0 0 {name=ML9 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -380 3090 -380 3200 {}
N -380 3060 -360 3060 {}
N -360 3060 -360 3200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 3060 0 0 {name=ML10 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -300 3060 0 0 {name=l108 lab=stx}
N -260 3090 -260 3200 {}
N -260 3060 -240 3060 {}
N -240 3060 -240 3200 {}
T {nor2} -400 2640 0 0 0.2 0.2 {}

N -180 2720 -180 3060 {}
N -180 2720 -160 2720 {}
N -180 3060 -160 3060 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 2720 0 0 {name=ML11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -120 2690 -120 2600 {}
N -120 2720 -100 2720 {}
N -100 2720 -100 2600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 3060 0 0 {name=ML12 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -120 3090 -120 3200 {}
N -120 3060 -100 3060 {}
N -100 3060 -100 3200 {}
N -120 2750 -120 2900 {}
N -120 2900 -120 3030 {}
N -120 2900 -20 2900 {}
C {lab_wire.sym} -70 2900 0 0 {name=l109 lab=ok_b}
T {buffer} -140 2640 0 0 0.2 0.2 {}

N -20 2720 -20 3060 {}
N -20 2720 0 2720 {}
N -20 3060 0 3060 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 2720 0 0 {name=ML13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 40 2690 40 2600 {}
N 40 2720 60 2720 {}
N 60 2720 60 2600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 3060 0 0 {name=ML14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 40 3090 40 3200 {}
N 40 3060 60 3060 {}
N 60 3060 60 3200 {}
N 40 2750 40 2900 {}
N 40 2900 40 3030 {}
N 40 2900 140 2900 {}
T {output driver,
full swing} 50 2960 0 0 0.2 0.2 {}

T {estimated wire loads, 10 fF each} -1300 3320 0 0 0.3 0.3 {}
N -1340 3540 1280 3540 {}
C {lab_pin.sym} -1340 3540 0 0 {name=l110 lab=VSS}
C {capa.sym} -1300 3460 0 0 {name=CW0 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1300 3430 1 0 {name=l111 lab=pg}
N -1300 3490 -1300 3540 {}
C {capa.sym} -1210 3460 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1210 3430 1 0 {name=l112 lab=ng}
N -1210 3490 -1210 3540 {}
C {capa.sym} -1120 3460 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1120 3430 1 0 {name=l113 lab=ngr}
N -1120 3490 -1120 3540 {}
C {capa.sym} -1030 3460 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1030 3430 1 0 {name=l114 lab=stx}
N -1030 3490 -1030 3540 {}
C {capa.sym} -940 3460 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -940 3430 1 0 {name=l115 lab=s1}
N -940 3490 -940 3540 {}
C {capa.sym} -850 3460 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -850 3430 1 0 {name=l116 lab=s2}
N -850 3490 -850 3540 {}
C {capa.sym} -760 3460 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -760 3430 1 0 {name=l117 lab=e8}
N -760 3490 -760 3540 {}
C {capa.sym} -670 3460 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -670 3430 1 0 {name=l118 lab=sz}
N -670 3490 -670 3540 {}
C {capa.sym} -580 3460 0 0 {name=CW8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -580 3430 1 0 {name=l119 lab=vx}
N -580 3490 -580 3540 {}
C {capa.sym} -490 3460 0 0 {name=CW9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -490 3430 1 0 {name=l120 lab=x2}
N -490 3490 -490 3540 {}
C {capa.sym} -400 3460 0 0 {name=CW10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 3430 1 0 {name=l121 lab=va}
N -400 3490 -400 3540 {}
C {capa.sym} -310 3460 0 0 {name=CW11 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -310 3430 1 0 {name=l122 lab=vb}
N -310 3490 -310 3540 {}
C {capa.sym} -220 3460 0 0 {name=CW12 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -220 3430 1 0 {name=l123 lab=eb}
N -220 3490 -220 3540 {}
C {capa.sym} -130 3460 0 0 {name=CW13 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -130 3430 1 0 {name=l124 lab=tap}
N -130 3490 -130 3540 {}
C {capa.sym} -40 3460 0 0 {name=CW14 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -40 3430 1 0 {name=l125 lab=tc}
N -40 3490 -40 3540 {}
C {capa.sym} 50 3460 0 0 {name=CW15 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 50 3430 1 0 {name=l126 lab=tv}
N 50 3490 50 3540 {}
C {capa.sym} 140 3460 0 0 {name=CW16 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 140 3430 1 0 {name=l127 lab=oc}
N 140 3490 140 3540 {}
C {capa.sym} 230 3460 0 0 {name=CW17 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 230 3430 1 0 {name=l128 lab=ov}
N 230 3490 230 3540 {}
C {capa.sym} 320 3460 0 0 {name=CW18 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 3430 1 0 {name=l129 lab=mc}
N 320 3490 320 3540 {}
C {capa.sym} 410 3460 0 0 {name=CW19 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 410 3430 1 0 {name=l130 lab=mv}
N 410 3490 410 3540 {}
C {capa.sym} 500 3460 0 0 {name=CW20 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 3430 1 0 {name=l131 lab=cc}
N 500 3490 500 3540 {}
C {capa.sym} 590 3460 0 0 {name=CW21 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 590 3430 1 0 {name=l132 lab=cv}
N 590 3490 590 3540 {}
C {capa.sym} 680 3460 0 0 {name=CW22 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 680 3430 1 0 {name=l133 lab=d0}
N 680 3490 680 3540 {}
C {capa.sym} 770 3460 0 0 {name=CW23 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 770 3430 1 0 {name=l134 lab=vr}
N 770 3490 770 3540 {}
C {capa.sym} 860 3460 0 0 {name=CW24 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 860 3430 1 0 {name=l135 lab=n3}
N 860 3490 860 3540 {}
C {capa.sym} 950 3460 0 0 {name=CW25 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 950 3430 1 0 {name=l136 lab=okr}
N 950 3490 950 3540 {}
C {capa.sym} 1040 3460 0 0 {name=CW26 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 3430 1 0 {name=l137 lab=ok_b}
N 1040 3490 1040 3540 {}
C {capa.sym} 1130 3460 0 0 {name=CW27 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1130 3430 1 0 {name=l138 lab=en_b}
N 1130 3490 1130 3540 {}
C {capa.sym} 1220 3460 0 0 {name=CW28 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1220 3430 1 0 {name=l139 lab=dh}
N 1220 3490 1220 3540 {}
