palm_logic_tt: control logic wrapper, enable sequence at tt
* run from the repository root after make build/palm_control.vvp

.include /tmp/palm_dev/header_tt.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/palm_logic.spice

.param vddd=1.2
.param period={1 / 32meg}

vvddd vddd 0 {vddd}
vvss vss 0 0

* stimulus
vclk clk_source 0 pulse(0 {vddd} 10n 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 40n 0 41n {vddd})
rrst rst_source rst_n 50
ven en_source 0 pwl(0 0 100n 0 101n {vddd})
ren en_source en 50

* codes 17 and 19, 10 MHz range
rrange range_5m vss 1k
rgi0 gi0 vddd 1k
rgi1 gi1 vss 1k
rgi2 gi2 vss 1k
rgi3 gi3 vss 1k
rgi4 gi4 vddd 1k
rqi0 qi0 vddd 1k
rqi1 qi1 vddd 1k
rqi2 qi2 vss 1k
rqi3 qi3 vss 1k
rqi4 qi4 vddd 1k

xlogic clk rst_n en range_5m gi0 gi1 gi2 gi3 gi4 qi0 qi1 qi2 qi3 qi4
+ reg_en int_rst int_rst_n bank_en ready g0 g1 g2 g3 g4 q0 q1 q2 q3 q4 vddd vss palm_logic
+ vvp="build/palm_control.vvp" vddd_level={vddd}

* loads
creg_en reg_en vss 20f
cint_rst int_rst vss 20f
cint_rst_n int_rst_n vss 20f
cbank_en bank_en vss 20f
cready ready vss 20f
cg0 g0 vss 20f
cg1 g1 vss 20f
cg2 g2 vss 20f
cg3 g3 vss 20f
cg4 g4 vss 20f
cq0 q0 vss 20f
cq1 q1 vss 20f
cq2 q2 vss 20f
cq3 q3 vss 20f
cq4 q4 vss 20f

.control
set num_threads=1
tran 0.1n 2.5u
meas tran t_reg_en when v(reg_en)=0.6 rise=1
meas tran t_int_rst_fall when v(int_rst)=0.6 fall=1
meas tran t_int_rst_n_rise when v(int_rst_n)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
let release_cycles = (t_int_rst_fall - t_reg_en) * 32e6
let ready_cycles = (t_ready - t_reg_en) * 32e6
let ready_after_en = t_ready - 100.5e-9
print release_cycles ready_cycles ready_after_en
meas tran g0_end find v(g0) at=2.5u
meas tran g1_end find v(g1) at=2.5u
meas tran g2_end find v(g2) at=2.5u
meas tran g3_end find v(g3) at=2.5u
meas tran g4_end find v(g4) at=2.5u
meas tran q0_end find v(q0) at=2.5u
meas tran q1_end find v(q1) at=2.5u
meas tran q2_end find v(q2) at=2.5u
meas tran q3_end find v(q3) at=2.5u
meas tran q4_end find v(q4) at=2.5u
meas tran bank_en_end find v(bank_en) at=2.5u
.endc
.end
