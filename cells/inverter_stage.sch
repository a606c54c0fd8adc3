v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
template="n=6"
}
V {}
S {}
E {}
T {k_u = -1: driver and diode load are both n unit inverters, so the gain is -gm/gm} -60 -220 0 0 0.25 0.25 {}
T {driver: n fingers of the unit 0.3u/2.4u L 1u,
n = 6 keeps the pole with 2 pF above 40 MHz} -60 140 0 0 0.2 0.2 {}
T {diode load: same fingers as the driver} 140 140 0 0 0.2 0.2 {}
N 20 -30 20 30 {lab=out}
N -20 -60 -20 60 {lab=in}
N 220 -30 220 30 {lab=out}
N 180 -60 180 60 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1P l=1u w="'2.4u*n'" ng="'n'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1N l=1u w="'0.3u*n'" ng="'n'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M2P l=1u w="'2.4u*n'" ng="'n'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M2N l=1u w="'0.3u*n'" ng="'n'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 220 90 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 220 60 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 180 0 0 0 {name=l12 lab=out}
C {devices/ipin.sym} -200 -160 0 0 {name=p1 lab=in}
C {devices/opin.sym} -140 -120 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 0 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p4 lab=vss}
