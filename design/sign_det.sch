v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sign_det: threshold stage on eo, sign_h high when eo is high} -80 -400 0 0 0.4 0.4 {}
T {bias} -40 -330 0 0 0.3 0.3 {}
T {threshold} 300 -330 0 0 0.3 0.3 {}
T {gain} 500 -330 0 0 0.3 0.3 {}
T {two inverters} 700 -330 0 0 0.3 0.3 {}
C {iopin.sym} -100 -240 0 1 {name=p1 lab=VDD33}
C {iopin.sym} -100 240 0 1 {name=p2 lab=VSS}
C {ipin.sym} 240 -160 0 0 {name=p3 lab=eo}
C {iopin.sym} -100 -100 0 1 {name=p4 lab=ib_sd}
C {opin.sym} 1040 0 0 0 {name=p5 lab=sign_h}
N -100 -240 1000 -240 {}
N -100 240 1000 240 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 1 {name=MD0 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -20 -190 -20 -240 {}
N -20 -160 -40 -160 {}
N -40 -160 -40 -240 {}
N 20 -160 100 -160 {}
N -20 -130 -20 -100 {}
N -20 -100 60 -100 {}
N 60 -100 60 -160 {}
N -20 -100 -100 -100 {}
T {PTAT 1 uA diode} -120 -80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 120 -160 0 0 {name=MD1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 140 -190 140 -240 {}
N 140 -160 160 -160 {}
N 160 -160 160 -240 {}
N 140 -130 140 60 {}
C {lab_wire.sym} 140 0 3 1 {name=l1 lab=nd}
T {1 uA to the
nmos diode} 150 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 160 120 0 1 {name=MD2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 140 60 140 90 {}
N 140 60 180 60 {}
N 180 60 180 120 {}
N 180 120 300 120 {}
N 140 150 140 240 {}
N 140 120 120 120 {}
N 120 120 120 240 {}
T {nmos diode} 40 170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 320 -160 0 0 {name=MT l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 -160 300 -160 {}
N 340 -190 340 -240 {}
N 340 -160 360 -160 {}
N 360 -160 360 -240 {}
N 340 -130 340 0 {}
N 340 0 340 90 {}
T {threshold
VDD33-|VGS(1uA)|,
about 2.3 V} 350 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 320 120 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 150 340 240 {}
N 340 120 360 120 {}
N 360 120 360 240 {}
T {1 uA load} 250 170 0 0 0.2 0.2 {}

N 340 0 460 0 {}
C {lab_wire.sym} 380 0 0 0 {name=l2 lab=n1}
N 460 0 460 120 {}
N 460 120 500 120 {}
C {capa.sym} 420 120 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 420 0 420 90 {}
N 420 150 420 240 {}
T {wire} 380 170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 520 -160 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -160 0 0 {name=l3 lab=ib_sd}
N 540 -190 540 -240 {}
N 540 -160 560 -160 {}
N 560 -160 560 -240 {}
N 540 -130 540 0 {}
N 540 0 540 90 {}
T {0.5 uA load:
4 uA in all} 550 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 520 120 0 0 {name=MN2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 150 540 240 {}
N 540 120 560 120 {}
N 560 120 560 240 {}
T {second gain stage} 470 170 0 0 0.2 0.2 {}

N 540 0 680 0 {}
C {lab_wire.sym} 580 0 0 0 {name=l4 lab=n2}
C {capa.sym} 620 120 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 620 0 620 90 {}
N 620 150 620 240 {}
T {wire} 580 170 0 0 0.2 0.2 {}

N 680 -160 680 120 {}
N 680 -160 700 -160 {}
N 680 120 700 120 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -160 0 0 {name=MPI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 740 -190 740 -240 {}
N 740 -160 760 -160 {}
N 760 -160 760 -240 {}
N 740 -130 740 0 {}
N 740 0 740 90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 120 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 150 740 240 {}
N 740 120 760 120 {}
N 760 120 760 240 {}
T {sharp edges} 690 170 0 0 0.2 0.2 {}

N 740 0 880 0 {}
C {lab_wire.sym} 800 0 0 0 {name=l5 lab=n3}
N 880 -160 880 120 {}
N 880 -160 900 -160 {}
N 880 120 900 120 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -160 0 0 {name=MPI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 -190 940 -240 {}
N 940 -160 960 -160 {}
N 960 -160 960 -240 {}
N 940 -130 940 0 {}
N 940 0 940 90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 120 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 150 940 240 {}
N 940 120 960 120 {}
N 960 120 960 240 {}
T {drives the level shifter} 890 170 0 0 0.2 0.2 {}
N 940 0 1040 0 {}
