* pole2: section 2's pole alone on its own rails, gm and q codes 16, 10 MHz range
* f0 and Q from the band-pass response across node 1, f0 as the geometric mean of the -3 dB edges
* the loads are section 3's input mirrors, as schematics
.include $ROOT/build/cells/current_mirror.spice
.include $ROOT/spice/rails.spice

vvdd vdd 0 {gm_rail_16}
vvddq vddq 0 {q_rail_16}
vrst int_rst 0 0
vrst_n int_rst_n 0 {vddd}
vbank bank_en 0 0

iin inn inp dc 0 ac 1u
xsection2 inp inn a2p a2n vdd vddq 0 int_rst int_rst_n bank_en section2
xloadp a2p a2p a2p vdd 0 current_mirror nin=33 n1=16 n2=1
xloadn a2n a2n a2n vdd 0 current_mirror nin=33 n1=16 n2=1
.option method=gear reltol=1e-4

.control
ac dec 2000 1meg 50meg
let v1 = mag(v(xsection2.n1p) - v(xsection2.n1n))
meas ac peak max v1
let edge = peak/sqrt(2)
meas ac f1 when v1=edge rise=1
meas ac f2 when v1=edge fall=last
let f0 = sqrt(f1*f2)/1e6
let q = sqrt(f1*f2)/(f2 - f1)
echo f0_mhz = $&f0
echo q = $&q
.endc
.end
