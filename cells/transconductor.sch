v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair on vdd: gm = beta (Vdd - VTn - |VTp|)} -60 -200 0 0 0.3 0.3 {}
T {output quad on vddq} 340 -200 0 0 0.3 0.3 {}
T {unit inverter: L 2u, so go/gm and its spread
over the corners are about 0.7 of L 1u,
Wp/Wn 8 puts the trip point at Vdd/2} -60 140 0 0 0.2 0.2 {}
T {diode pair, unit size} 340 140 0 0 0.2 0.2 {}
T {cross pair 14.25% wider than the diode pair,
twice the three inverters' go/gm, so one
q_code step moves the node loss by about
0.05 unit gm in section 1 at every corner;
damping inverters on vdd give the loss back} 740 140 0 0 0.2 0.2 {}
N 20 -30 20 30 {lab=outn}
N -20 -60 -20 60 {lab=inp}
N 220 -30 220 30 {lab=outp}
N 180 -60 180 60 {lab=inn}
N 420 -30 420 30 {lab=outp}
N 380 -60 380 60 {lab=outp}
N 620 -30 620 30 {lab=outn}
N 580 -60 580 60 {lab=outn}
N 820 -30 820 30 {lab=outn}
N 780 -60 780 60 {lab=outp}
N 1020 -30 1020 30 {lab=outp}
N 980 -60 980 60 {lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1P l=2u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1N l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M2P l=2u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M2N l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M3P l=2u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M3N l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M6P l=2u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M6N l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M4P l=2u w=5.485u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M4N l=2u w=0.685u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=M5P l=2u w=5.485u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M5N l=2u w=0.685u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 220 90 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 220 60 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l12 lab=inn}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l13 lab=vddq}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l14 lab=vddq}
C {devices/lab_pin.sym} 420 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 60 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l19 lab=vddq}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l20 lab=vddq}
C {devices/lab_pin.sym} 620 90 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l23 lab=outn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l24 lab=outn}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l25 lab=vddq}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l26 lab=vddq}
C {devices/lab_pin.sym} 820 90 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 60 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=outp}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l31 lab=vddq}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l32 lab=vddq}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l36 lab=outn}
C {devices/ipin.sym} -200 -160 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -120 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -140 -80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -140 -40 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -200 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p6 lab=vddq}
C {devices/iopin.sym} -200 80 0 0 {name=p7 lab=vss}
