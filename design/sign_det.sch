v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sign_det: threshold stage on eo, sign_h high when eo is high} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD33}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=eo}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=ib_sd}
C {opin.sym} -600 -180 0 0 {name=p5 lab=sign_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MD0 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD33}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ib_sd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib_sd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD33}
T {PTAT 1 uA diode} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MD1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD33}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=nd}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=ib_sd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD33}
T {1 uA to the nmos diode} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MD2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=nd}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=nd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {nmos diode} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MT l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD33}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=eo}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD33}
T {threshold VDD33-|VGS(1uA)|, about 2.3 V} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=nd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {1 uA load} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {second gain stage} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=VDD33}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=n2}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=ib_sd}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDD33}
T {0.5 uA load: 4 uA in all} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=VDD33}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=n3}
C {lab_pin.sym} 2780 0 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VDD33}
T {sharp edges} 2740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=n3}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VSS}
T {sharp edges} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=VDD33}
C {lab_pin.sym} 420 330 0 1 {name=l38 lab=sign_h}
C {lab_pin.sym} 380 300 0 0 {name=l39 lab=n3}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VDD33}
T {drives the level shifter} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=sign_h}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l43 lab=n3}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {drives the level shifter} 740 350 0 0 0.2 0.2 {}
C {capa.sym} 1200 300 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 270 0 1 {name=l45 lab=n1}
C {lab_pin.sym} 1200 330 0 1 {name=l46 lab=VSS}
T {wire} 1140 350 0 0 0.2 0.2 {}
C {capa.sym} 1600 300 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 270 0 1 {name=l47 lab=n2}
C {lab_pin.sym} 1600 330 0 1 {name=l48 lab=VSS}
T {wire} 1540 350 0 0 0.2 0.2 {}
