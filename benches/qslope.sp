* qslope: section 1's Q against vddq, q codes 12 and 20 at gm code 16
* the sweep runs to 28 MHz, because the scaled arrays put the peak near 17 MHz at ff_cold
* the loads are the next section's input mirrors, as schematics
.include $ROOT/build/cells/current_mirror.spice
.include $ROOT/spice/rails.spice

.param rail = gm_rail_16
.param quad = q_rail_12

vvdd vdd 0 {rail}
vvddq vddq 0 {quad}
vrst int_rst 0 0
vrst_n int_rst_n 0 {vddd}
vbank bank_en 0 0

* current drive into the input mirror, diode loads as the next section's input
iin inn inp dc 0 ac 1u
xsection1 inp inn a1p a1n vdd vddq 0 int_rst int_rst_n bank_en section1
xloadp a1p a1p a1p vdd 0 current_mirror nin=24 n1=16 n2=7
xloadn a1n a1n a1n vdd 0 current_mirror nin=24 n1=16 n2=7
.option method=gear reltol=1e-4

.control
ac lin 6001 4meg 28meg
let v1 = mag(v(xsection1.n1p) - v(xsection1.n1n))
meas ac peak max v1
let edge = peak/sqrt(2)
meas ac f1 when v1=edge rise=1
meas ac f2 when v1=edge fall=last
let q = sqrt(f1*f2)/(f2 - f1)
echo q_at_code_12 = $&q

alterparam quad = q_rail_20
reset
ac lin 6001 4meg 28meg
let v1 = mag(v(xsection1.n1p) - v(xsection1.n1n))
meas ac peak max v1
let edge = peak/sqrt(2)
meas ac f1 when v1=edge rise=1
meas ac f2 when v1=edge fall=last
let q = sqrt(f1*f2)/(f2 - f1)
echo q_at_code_20 = $&q
let rise = 100*(q/ac1.q - 1)/8
echo q_rise_pct_per_code = $&rise
.endc
.end
