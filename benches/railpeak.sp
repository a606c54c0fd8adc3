* railpeak: both rails from enable at gm and q code 29, the highest usable code
.include $ROOT/spice/section1.spice
.include $ROOT/spice/section2.spice
.include $ROOT/spice/section3.spice
.include $ROOT/spice/palm_core.spice

vvddh vddh 0 {vdd}
vvddd vddd 0 {vddd}
vvref vref_source 0 1.30
rvref vref_source vref 1k

* enable rises at 100 ns, integrators held as the control logic holds them
ven reg_en_s 0 pwl(0 0 100n 0 101n {vddd})
rreg_en reg_en_s reg_en 1k
vrst int_rst_s 0 {vddd}
rrst int_rst_s int_rst 1k
vrst_n int_rst_n_s 0 0
rrst_n int_rst_n_s int_rst_n 1k
vbank bank_s 0 0
rbank bank_s bank_en 1k

* code 29 on both rails
vhigh high 0 {vddd}
rg0 high g0 1k
rg1 vss_code g1 1k
rg2 high g2 1k
rg3 high g3 1k
rg4 high g4 1k
rq0 high q0 1k
rq1 vss_code q1 1k
rq2 high q2 1k
rq3 high q3 1k
rq4 high q4 1k
vlow vss_code 0 0

rsource_p inp source_mid 20k
rsource_n inn source_mid 20k
xdut inp inn outp outn vddh vddd 0 vref reg_en int_rst int_rst_n bank_en
+ g0 g1 g2 g3 g4 q0 q1 q2 q3 q4 palm_core
cloadp outp 0 2p
cloadn outn 0 2p
.option method=gear reltol=1e-4

.control
tran 1n 1.5u
meas tran rail_vdd_peak max v(xdut.vdd) from=100n to=1.5u
meas tran rail_vddq_peak max v(xdut.vddq) from=100n to=1.5u
meas tran rail_vdd_final avg v(xdut.vdd) from=1.3u to=1.5u
meas tran rail_vddq_final avg v(xdut.vddq) from=1.3u to=1.5u
let peak = max(rail_vdd_peak, rail_vddq_peak)
echo rail_peak_v = $&peak
.endc
.end
