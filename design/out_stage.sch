v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_stage} -100 -720 0 0 0.6 0.6 {}
C {iopin.sym} -100 -460 0 1 {name=p1 lab=VDD33}
C {iopin.sym} -100 460 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=vg}
C {iopin.sym} 560 -140 0 0 {name=p4 lab=VOUT}
C {iopin.sym} 840 -310 0 1 {name=p5 lab=ib_out}
C {opin.sym} 3540 -30 0 0 {name=p6 lab=st_en}
N -100 -460 420 -460 {}
N 420 -460 920 -460 {}
N 920 -460 1080 -460 {}
N 1080 -460 1400 -460 {}
N 1400 -460 1560 -460 {}
N 1560 -460 2140 -460 {}
N 2140 -460 2320 -460 {}
N 2320 -460 2480 -460 {}
N 2480 -460 2680 -460 {}
N 2680 -460 3060 -460 {}
N 3060 -460 3240 -460 {}
N 3240 -460 3420 -460 {}
N 3420 -460 3980 -460 {}
N 3980 -460 4300 -460 {}
N 4300 -460 4640 -460 {}
N -100 460 120 460 {}
N 120 460 420 460 {}
N 420 460 1080 460 {}
N 1080 460 1560 460 {}
N 1560 460 1740 460 {}
N 1740 460 2040 460 {}
N 2040 460 2140 460 {}
N 2140 460 2320 460 {}
N 2320 460 2680 460 {}
N 2680 460 3060 460 {}
N 3060 460 3240 460 {}
N 3240 460 3420 460 {}
N 3420 460 3860 460 {}
N 3860 460 3980 460 {}
N 3980 460 4120 460 {}
N 4120 460 4300 460 {}
N 4300 460 4640 460 {}
N 4640 460 4940 460 {}
N 4940 460 5060 460 {}
N 5060 460 5180 460 {}

T {class-AB shift: 1/50 replicas of MN and MP at 0.8 uA
set the idle current (1 uA took iq to 179.8 of 180 uA
with the detectors)} -60 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -280 0 0 {name=MN2 l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 -360 60 -360 {}
N 60 -360 120 -360 {}
N 60 -360 60 -280 {}
N 60 -280 80 -280 {}
N 120 -360 120 -310 {}
N 120 -360 360 -360 {}
N 360 -360 360 -280 {}
N 360 -280 380 -280 {}
C {lab_pin.sym} 120 -280 0 1 {name=l1 lab=VSS}
N 120 -250 120 -110 {}
C {lab_wire.sym} 120 -180 3 1 {name=l2 lab=x}
T {1/50 of MN} 200 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 -80 0 0 {name=MP2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -80 140 -80 {}
N 140 -80 140 -110 {}
N 140 -110 120 -110 {}
N 80 -80 60 -80 {}
N 60 -80 60 0 {}
N 60 0 120 0 {}
N 120 -50 120 0 {}
N 120 0 120 70 {}
N 120 0 380 0 {}
C {lab_wire.sym} 250 0 0 0 {name=l3 lab=vgp}
T {1/50 of MP} 200 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MB4 l=2.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l4 lab=nb}
N 120 100 140 100 {}
N 140 100 140 130 {}
N 140 130 120 130 {}
N 120 130 120 460 {}
T {0.8 of MB3: 0.8 uA} 200 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=MN l=0.45u w=1500u ng=75 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -310 420 -460 {}
C {lab_pin.sym} 420 -280 0 1 {name=l5 lab=VSS}
N 420 -250 420 -140 {}
N 420 -140 420 -30 {}
N 420 -140 560 -140 {}
T {follower: 75 x 20u fingers,
small VGS step from 1 to 10 mA,
and 0.3 V left for stage 2 at 3.0 V} 520 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP l=0.45u w=500u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 0 440 0 {}
N 440 0 440 -30 {}
N 440 -30 420 -30 {}
N 420 30 420 460 {}
T {sink: 25 x 20u, 50 times MP2} 520 -20 0 0 0.2 0.2 {}

T {bias: 1 uA in from ptat_bias, turned into an nmos reference} 820 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -390 0 1 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 -420 920 -460 {}
N 920 -390 900 -390 {}
N 900 -390 900 -420 {}
N 900 -420 920 -420 {}
N 960 -390 1000 -390 {}
N 1000 -390 1040 -390 {}
N 1000 -390 1000 -310 {}
N 920 -360 920 -310 {}
N 920 -310 1000 -310 {}
N 920 -310 840 -310 {}
T {diode for the 1 uA
from ptat_bias} 930 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -390 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1080 -420 1080 -460 {}
N 1080 -390 1100 -390 {}
N 1100 -390 1100 -420 {}
N 1100 -420 1080 -420 {}
N 1080 -360 1080 250 {}
N 1080 250 1080 300 {}
T {copy of MB1: 1 uA
into MB3} 1170 -410 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1060 330 0 0 {name=MB3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1080 330 1100 330 {}
N 1100 330 1100 360 {}
N 1100 360 1080 360 {}
N 1080 360 1080 460 {}
N 1040 330 1020 330 {}
N 1020 330 1020 250 {}
N 1020 250 1080 250 {}
N 1020 250 980 250 {}
C {lab_pin.sym} 980 250 0 0 {name=l6 lab=nb}
T {diode: sets nb
for MB4} 1170 310 0 0 0.2 0.2 {}

T {current limit: replica 1/500 of MN, mirrored 1/20 against 3.5 times MLN:
20.2 mA (slow_cold), 26.3 (tt), 30.9 (slow_hot), 32.7 mA (fast_hot)
in overload, ea_input extracted} 1300 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -390 0 1 {name=MLP1 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 -420 1400 -460 {}
N 1400 -390 1380 -390 {}
N 1380 -390 1380 -420 {}
N 1380 -420 1400 -420 {}
N 1440 -390 1480 -390 {}
N 1480 -390 1520 -390 {}
N 1480 -390 1480 -310 {}
N 1480 -310 1400 -310 {}
N 1400 -360 1400 -310 {}
N 1400 -310 1400 -180 {}
C {lab_wire.sym} 1400 -250 3 1 {name=l7 lab=ns}
T {diode for the
replica current} 1310 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -390 0 0 {name=MLP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1560 -420 1560 -460 {}
N 1560 -390 1580 -390 {}
N 1580 -390 1580 -420 {}
N 1580 -420 1560 -420 {}
N 1560 -360 1560 230 {}
N 1560 230 1560 300 {}
T {1/20 of MLP1} 1570 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -150 0 0 {name=MLS l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -150 0 0 {name=l8 lab=vg}
C {lab_pin.sym} 1400 -150 0 1 {name=l9 lab=VSS}
N 1400 -120 1400 -80 {}
C {lab_pin.sym} 1400 -80 0 1 {name=l10 lab=VOUT}
T {replica 1/500 of MN} 1410 -55 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1540 330 0 0 {name=MLR l=2u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l11 lab=nbl}
N 1560 330 1580 330 {}
N 1580 330 1580 360 {}
N 1580 360 1560 360 {}
N 1560 360 1560 460 {}
T {3.5 times MLN} 1570 380 0 0 0.2 0.2 {}

N 1560 230 1680 230 {}
N 1680 230 1680 330 {}
N 1680 330 1700 330 {}
C {lab_wire.sym} 1620 230 0 0 {name=l12 lab=lim}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 330 0 0 {name=MLD l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1740 330 1760 330 {}
N 1760 330 1760 360 {}
N 1760 360 1740 360 {}
N 1740 360 1740 460 {}
N 1740 300 1740 250 {}
C {lab_pin.sym} 1740 250 0 1 {name=l13 lab=vg}
T {pulls vg down past the limit} 1750 380 0 0 0.2 0.2 {}

T {limit reference: 0.3 uA PTAT plus VGS/R, which falls with temperature
and rises in slow silicon} 1980 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -390 0 0 {name=MLB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -390 0 0 {name=l14 lab=ib_out}
N 2140 -420 2140 -460 {}
N 2140 -390 2160 -390 {}
N 2160 -390 2160 -420 {}
N 2160 -420 2140 -420 {}
N 2140 -360 2140 60 {}
N 2140 60 2140 120 {}
N 2140 120 2140 300 {}
T {1/2 of MB1} 2150 -335 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2160 330 0 1 {name=MLV1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2140 330 2120 330 {}
N 2120 330 2120 360 {}
N 2120 360 2140 360 {}
N 2140 360 2140 460 {}
T {VGS at 0.5 uA} 2150 380 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2040 180 0 0 {name=CLV model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N 2140 120 2040 120 {}
N 2040 120 2040 150 {}
N 2040 210 2040 460 {}
T {0.38 pF: the VGS/R loop
settles in 2 us
without ringing} 1960 20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -390 0 1 {name=MLQ1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 -420 2320 -460 {}
N 2320 -390 2300 -390 {}
N 2300 -390 2300 -420 {}
N 2300 -420 2320 -420 {}
N 2360 -390 2400 -390 {}
N 2400 -390 2440 -390 {}
N 2400 -390 2400 -310 {}
N 2400 -310 2320 -310 {}
N 2320 -360 2320 -310 {}
N 2320 -310 2320 30 {}
C {lab_wire.sym} 2320 -150 3 1 {name=l15 lab=lz}
T {diode: carries
the VGS/R current} 2330 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2300 60 0 0 {name=MLV2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2140 60 2280 60 {}
C {lab_wire.sym} 2210 60 0 0 {name=l16 lab=ly}
C {lab_pin.sym} 2320 60 0 1 {name=l17 lab=VSS}
N 2320 90 2320 200 {}
N 2320 200 2320 300 {}
N 2320 200 2220 200 {}
N 2220 200 2220 330 {}
N 2220 330 2180 330 {}
C {lab_wire.sym} 2280 200 0 0 {name=l18 lab=lx}
T {holds lx at that VGS} 2420 50 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2320 330 0 0 {name=RLV w=0.5e-6 l=1700u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2320 360 2320 460 {}
T {880 k: 0.77 uA at tt} 2460 320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -390 0 0 {name=MLQ2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 -420 2480 -460 {}
N 2480 -390 2500 -390 {}
N 2500 -390 2500 -420 {}
N 2500 -420 2480 -420 {}
N 2480 -360 2480 -280 {}
N 2480 -280 2680 -280 {}
T {VGS/R copied} 2490 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2660 -390 0 0 {name=MLB2 l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 -390 0 0 {name=l19 lab=ib_out}
N 2680 -420 2680 -460 {}
N 2680 -390 2700 -390 {}
N 2700 -390 2700 -420 {}
N 2700 -420 2680 -420 {}
N 2680 -360 2680 -280 {}
N 2680 -280 2680 250 {}
N 2680 250 2680 300 {}
N 2680 -280 2760 -280 {}
C {lab_pin.sym} 2760 -280 0 1 {name=l20 lab=nbl}
T {PTAT 0.3 uA} 2770 -410 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2660 330 0 0 {name=MLN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2680 330 2700 330 {}
N 2700 330 2700 360 {}
N 2700 360 2680 360 {}
N 2680 360 2680 460 {}
N 2640 330 2620 330 {}
N 2620 330 2620 250 {}
N 2620 250 2680 250 {}
T {reference diode, 1.07 uA at tt;
MLR is 3.5 times it} 2690 380 0 0 0.2 0.2 {}

T {VOUT detector: st_en high while VOUT is below 0.60 to 0.83 V
(fast_hot to slow_cold)} 2980 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -390 0 0 {name=MDP l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -390 0 0 {name=l21 lab=ib_out}
N 3060 -420 3060 -460 {}
N 3060 -390 3080 -390 {}
N 3080 -390 3080 -420 {}
N 3080 -420 3060 -420 {}
N 3060 -360 3060 -30 {}
N 3060 -30 3060 300 {}
N 3060 -30 3180 -30 {}
C {lab_wire.sym} 3120 -30 0 0 {name=l22 lab=dn}
T {W/L 1/8 of MB1} 3070 -335 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3040 330 0 0 {name=MD1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 330 0 0 {name=l23 lab=VOUT}
N 3060 330 3080 330 {}
N 3080 330 3080 360 {}
N 3080 360 3060 360 {}
N 3060 360 3060 460 {}
T {long device: trips near
one threshold plus 0.2 V} 3070 380 0 0 0.2 0.2 {}

N 3180 -390 3180 -30 {}
N 3180 -30 3180 330 {}
N 3180 -390 3200 -390 {}
N 3180 330 3200 330 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -390 0 0 {name=MDI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3240 -420 3240 -460 {}
N 3240 -390 3260 -390 {}
N 3260 -390 3260 -420 {}
N 3260 -420 3240 -420 {}
N 3240 -360 3240 -30 {}
N 3240 -30 3240 300 {}
N 3240 -30 3360 -30 {}
C {lab_wire.sym} 3300 -30 0 0 {name=l24 lab=dnb}
T {inverter on dn} 3250 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 330 0 0 {name=MDI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3240 330 3260 330 {}
N 3260 330 3260 360 {}
N 3260 360 3240 360 {}
N 3240 360 3240 460 {}
T {inverter on dn} 3250 380 0 0 0.2 0.2 {}

N 3360 -390 3360 -30 {}
N 3360 -30 3360 330 {}
N 3360 -390 3380 -390 {}
N 3360 330 3380 330 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -390 0 0 {name=MDI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3420 -420 3420 -460 {}
N 3420 -390 3440 -390 {}
N 3440 -390 3440 -420 {}
N 3440 -420 3420 -420 {}
N 3420 -360 3420 -30 {}
N 3420 -30 3420 300 {}
N 3420 -30 3540 -30 {}
T {inverter:
drives st_en} 3430 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 330 0 0 {name=MDI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3420 330 3440 330 {}
N 3440 330 3440 360 {}
N 3440 360 3420 360 {}
N 3420 360 3420 460 {}
T {inverter:
drives st_en} 3430 380 0 0 0.2 0.2 {}

T {load-step detectors (push-pull, one capacitor)} 3660 -600 0 0 0.25 0.25 {}
T {VOUT's edges couple through CD into dx, the joined sources of MF and MR. A fall turns MF on and MR off:
MPO sources into vg. A rise does the opposite: MNO sinks from vg. At rest one current, set by the replica,
flows through MF and MR alike, so the 1:10 mirrors put equal currents into and out of vg: they cancel by
construction. dx is sensed against VSS: the replica sets its rest level from VSS.} 3660 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 -390 0 0 {name=MQ l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -390 0 0 {name=l25 lab=ib_out}
N 3980 -420 3980 -460 {}
N 3980 -390 4000 -390 {}
N 4000 -390 4000 -420 {}
N 4000 -420 3980 -420 {}
N 3980 -360 3980 -300 {}
N 3980 -300 3980 -230 {}
N 3980 -230 3980 -180 {}
T {1/4 of MB1: 0.25 uA
into the replica} 4060 -410 0 0 0.2 0.2 {}

N 3980 -300 3860 -300 {}
N 3860 -300 3860 -270 {}
C {lab_wire.sym} 3920 -300 0 0 {name=l26 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 3860 -240 0 0 {name=CBN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 3860 -210 3860 460 {}
T {0.2 pF: hold vbn and vbp
through the edges} 3650 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -150 0 1 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -150 0 0 {name=l27 lab=VSS}
N 4020 -150 4040 -150 {}
N 4040 -150 4040 -230 {}
N 4040 -230 3980 -230 {}
N 4040 -150 4100 -150 {}
N 4100 -150 4260 -150 {}
N 3980 -120 3980 80 {}
C {lab_wire.sym} 3980 -20 3 1 {name=l28 lab=y}
T {replica of MF, MR and MND at 1/4
of their width and current: sets vbn
and vbp so that MF and MR carry
1 uA at rest} 3650 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4000 110 0 1 {name=MRP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 110 0 0 {name=l29 lab=vbn}
N 4020 110 4040 110 {}
N 4040 110 4040 200 {}
N 4040 200 3980 200 {}
N 4040 200 4040 330 {}
N 4020 330 4040 330 {}
N 3980 140 3980 200 {}
N 3980 200 3980 300 {}
N 4040 110 4120 110 {}
N 4120 110 4260 110 {}
N 4120 110 4120 200 {}
C {lab_wire.sym} 4200 110 0 0 {name=l30 lab=vbp}

C {sg13g2_pr/sg13_hv_nmos.sym} 4000 330 0 1 {name=MRD l=0.45u w=0.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3980 330 3960 330 {}
N 3960 330 3960 360 {}
N 3960 360 3980 360 {}
N 3980 360 3980 460 {}

C {sg13g2_pr/cap_cmim.sym} 4120 230 0 0 {name=CBP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 4120 260 4120 460 {}
T {0.2 pF: hold vbn and vbp
through the edges} 4130 390 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 4180 -50 0 0 {name=CD model=cap_cmim w=112u l=112u m=1 spiceprefix=X}
C {lab_pin.sym} 4180 -80 0 0 {name=l31 lab=VOUT}
N 4180 -20 4300 -20 {}
C {lab_wire.sym} 4270 -20 0 0 {name=l32 lab=dx}
T {18.8 pF: after a short the
release peaked at 1.310,
1.277 and 1.261 V with 4.7,
9.4 and 14 pF (slow_hot)} 4110 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4280 -150 0 0 {name=MF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 -150 0 1 {name=l33 lab=VSS}
N 4300 -120 4300 -20 {}
N 4300 -20 4300 80 {}
T {fall side: more current
as dx falls} 4310 -105 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4280 110 0 0 {name=MR l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 110 0 1 {name=l34 lab=vbn}
N 4300 140 4300 250 {}
N 4300 250 4300 300 {}
T {rise side: more current
as dx rises} 4310 155 0 0 0.2 0.2 {}
T {well on vbn, not VDD33: with it on
VDD33 dx followed the supply and a
1 us VDD33 step moved VOUT 50 mV; on
its source the rise lost gain} 4660 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4320 -390 0 1 {name=MPD l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4300 -420 4300 -460 {}
N 4300 -390 4280 -390 {}
N 4280 -390 4280 -420 {}
N 4280 -420 4300 -420 {}
N 4340 -390 4380 -390 {}
N 4380 -390 4380 -310 {}
N 4380 -310 4300 -310 {}
N 4380 -390 4600 -390 {}
N 4300 -360 4300 -310 {}
N 4300 -310 4300 -180 {}
C {lab_wire.sym} 4560 -390 0 0 {name=l35 lab=pd}
T {1:10, L = 0.45 um: with L = 1 um
the fall at slow_hot was 104 mV
against 80 (slow gate node)} 4400 -370 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4620 -390 0 0 {name=MPO l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4640 -420 4640 -460 {}
N 4640 -390 4660 -390 {}
N 4660 -390 4660 -420 {}
N 4660 -420 4640 -420 {}
N 4640 -360 4640 -280 {}
N 4640 -280 4640 -180 {}
N 4640 -280 4720 -280 {}
C {lab_pin.sym} 4720 -280 0 1 {name=l36 lab=vg}

N 4100 -150 4100 -260 {}
N 4100 -260 4480 -260 {}
N 4480 -260 4480 -150 {}
N 4480 -150 4600 -150 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 -150 0 0 {name=MNC l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 -150 0 1 {name=l37 lab=VSS}
N 4640 -120 4640 300 {}
C {lab_wire.sym} 4640 100 3 1 {name=l38 lab=nc}
T {cascode at vbn: holds MNO's
drain near MND's, so the
mirrors match: without it
VOUT moved 0.51 mV at 10 mA
(fast_hot); with its gate
at y the rise slowed by 7 mV} 4750 -230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4320 330 0 1 {name=MND l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4300 330 4280 330 {}
N 4280 330 4280 360 {}
N 4280 360 4300 360 {}
N 4300 360 4300 460 {}
N 4340 330 4380 330 {}
N 4380 330 4380 250 {}
N 4380 250 4300 250 {}
N 4380 330 4600 330 {}
C {lab_wire.sym} 4480 330 0 0 {name=l39 lab=nd}
T {1:10, as the pmos pair} 4400 345 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4620 330 0 0 {name=MNO l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4640 330 4660 330 {}
N 4660 330 4660 360 {}
N 4660 360 4640 360 {}
N 4640 360 4640 460 {}

T {wire} 4900 -600 0 0 0.25 0.25 {}
C {capa.sym} 4940 330 0 0 {name=C1 value=50f}
N 4940 300 4940 240 {}
C {lab_pin.sym} 4940 240 0 0 {name=l40 lab=vg}
N 4940 360 4940 460 {}
C {capa.sym} 5060 330 0 0 {name=C2 value=50f}
N 5060 300 5060 240 {}
C {lab_pin.sym} 5060 240 0 0 {name=l41 lab=VOUT}
N 5060 360 5060 460 {}
C {capa.sym} 5180 330 0 0 {name=C3 value=20f}
N 5180 300 5180 240 {}
C {lab_pin.sym} 5180 240 0 0 {name=l42 lab=vgp}
N 5180 360 5180 460 {}
