* railpeak: both rails of palm_core from enable at gm and q code 29, the highest usable code
.include $ROOT/spice/rails.spice
.include $ROOT/spice/string_dac_gm.spice
.include $ROOT/spice/string_dac_q.spice
.include $ROOT/spice/palm_core.spice

.csparam gm_target = {gm_rail_29}
.csparam q_target = {q_rail_29}

* supplies, reference through 1 kohm
vvddh vddh 0 {vdd}
vvddd vddd 0 {vddd}
vvref vref_source 0 1.30
rvref vref_source vref 1k

* code 29 on both code buses, each pin through 1 kohm
vg0 gs0 0 {vddd}
vg1 gs1 0 0
vg2 gs2 0 {vddd}
vg3 gs3 0 {vddd}
vg4 gs4 0 {vddd}
rg0 gs0 g0 1k
rg1 gs1 g1 1k
rg2 gs2 g2 1k
rg3 gs3 g3 1k
rg4 gs4 g4 1k
vq0 qs0 0 {vddd}
vq1 qs1 0 0
vq2 qs2 0 {vddd}
vq3 qs3 0 {vddd}
vq4 qs4 0 {vddd}
rq0 qs0 q0 1k
rq1 qs1 q1 1k
rq2 qs2 q2 1k
rq3 qs3 q3 1k
rq4 qs4 q4 1k

* integrators held and the rails off until reg_en rises at 100 ns, as palm_control drives them
vreg_en reg_en_s 0 pwl(0 0 100n 0 101n {vddd})
rreg_en reg_en_s reg_en 1k
vint_rst int_rst_s 0 {vddd}
rint_rst int_rst_s int_rst 1k
vint_rst_n int_rst_n_s 0 0
rint_rst_n int_rst_n_s int_rst_n 1k
vbank bank_s 0 0
rbank bank_s bank_en 1k

xdut inp inn outp outn vddh vddd 0 vref reg_en int_rst int_rst_n bank_en
+ g0 g1 g2 g3 g4 q0 q1 q2 q3 q4 palm_core
cloadp outp 0 2p
cloadn outn 0 2p
iin inn inp dc 0
rsource_p inp source_mid 20k
rsource_n inn source_mid 20k

* with enable low the rails sit at vss and the open strings hold both taps at vref. without
* this start the operating point fails at ss_cold
.nodeset v(xdut.vdd)=0 v(xdut.vddq)=0 v(xdut.tap_gm)=1.30 v(xdut.tap_q)=1.30

* rshunt as in the loop deck, because at ss, 85 C the operating point failed inside the gm
* string without it
.option method=gear reltol=1e-4 rshunt=1e12

.control
tran 1n 1.5u 0 1n
meas tran peak_vdd max v(xdut.vdd) from=100n to=1.5u
meas tran peak_vddq max v(xdut.vddq) from=100n to=1.5u
meas tran final_vdd avg v(xdut.vdd) from=1.3u to=1.5u
meas tran final_vddq avg v(xdut.vddq) from=1.3u to=1.5u

* a rail that never comes up would meet the peak limit, so its settled error is a figure too
let peak = (peak_vdd + peak_vddq + abs(peak_vdd - peak_vddq))/2
let error_vdd = abs(final_vdd - gm_target)
let error_vddq = abs(final_vddq - q_target)
let error = (error_vdd + error_vddq + abs(error_vdd - error_vddq))/2
echo rail_peak_v = $&peak
echo rail_vdd_final_v = $&final_vdd
echo rail_vddq_final_v = $&final_vddq
echo rail_vdd_error_v = $&error_vdd
echo rail_vddq_error_v = $&error_vddq
echo rail_settle_error_v = $&error
.endc
.end
