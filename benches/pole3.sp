* pole3: section 3's pole alone on its own rails, gm and q codes 16, 10 MHz range
* f0 and Q from the band-pass response across node 1, f0 as the geometric mean of the -3 dB edges;
* at Q 0.70 the edges lie near half and twice f0, so the sweep spans a decade each side
* the load is palm_core's current-to-voltage load, four diode-connected units a side; the output
* stage behind it reaches section 3 only through its gate capacitance on that low impedance
.include $ROOT/spice/rails.spice

vvdd vdd 0 {gm_rail_16}
vvddq vddq 0 {q_rail_16}
vrst int_rst 0 0
vrst_n int_rst_n 0 {vddd}
vbank bank_en 0 0

iin inn inp dc 0 ac 1u
xsection3 inp inn a3p a3n vdd vddq 0 int_rst int_rst_n bank_en section3
xload_pn a3p a3p 0 0 sg13_lv_nmos w=1.2u l=1u ng=4 $ palm_core's load, 100 mV peak at 28 uA
xload_pp a3p a3p vdd vdd sg13_lv_pmos w=9.6u l=1u ng=4 $ palm_core's load, Wp/Wn 8 as in the units
xload_nn a3n a3n 0 0 sg13_lv_nmos w=1.2u l=1u ng=4 $ palm_core's load, 100 mV peak at 28 uA
xload_np a3n a3n vdd vdd sg13_lv_pmos w=9.6u l=1u ng=4 $ palm_core's load, Wp/Wn 8 as in the units
.option method=gear reltol=1e-4

.control
ac dec 2000 0.3meg 100meg
let v1 = mag(v(xsection3.n1p) - v(xsection3.n1n))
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
