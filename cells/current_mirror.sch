v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
template="nin=2 n1=1 n2=1"
}
V {}
S {}
E {}
T {push-pull mirror, k_i = -1 per unit: every device is nin, n1 or n2
unit inverters as fingers, so out1 = -(n1/nin) in and out2 = -(n2/nin) in} -60 -220 0 0 0.25 0.25 {}
T {input diode: low input impedance 1/(nin gm)} -60 140 0 0 0.2 0.2 {}
T {outputs: unit 0.6u/4.8u L 2u fingers, L 2u halves go,
which loads integrator node 1; same L as the diode} 140 140 0 0 0.2 0.2 {}
N 20 -30 20 30 {lab=in}
N -20 -60 -20 60 {lab=in}
N 220 -30 220 30 {lab=out1}
N 180 -60 180 60 {lab=in}
N 420 -30 420 30 {lab=out2}
N 380 -60 380 60 {lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M0P l=2u w="'4.8u*nin'" ng="'nin'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M0N l=2u w="'0.6u*nin'" ng="'nin'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M1P l=2u w="'4.8u*n1'" ng="'n1'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M1N l=2u w="'0.6u*n1'" ng="'n1'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M2P l=2u w="'4.8u*n2'" ng="'n2'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M2N l=2u w="'0.6u*n2'" ng="'n2'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l5 lab=in}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 220 90 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 220 60 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l11 lab=out1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l12 lab=in}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 420 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 60 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l17 lab=out2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=in}
C {devices/ipin.sym} -200 -160 0 0 {name=p1 lab=in}
C {devices/opin.sym} -140 -120 0 0 {name=p2 lab=out1}
C {devices/opin.sym} -140 -80 0 0 {name=p3 lab=out2}
C {devices/iopin.sym} -200 0 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p5 lab=vss}
