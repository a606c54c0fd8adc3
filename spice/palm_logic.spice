* palm_logic: palm_control rtl in d_cosim with kit buffers on the outputs
* The vvp path is opened relative to the directory ngspice runs in, so callers
* that run elsewhere must pass an absolute path.

.subckt palm_logic clk rst_n en range_5m gi0 gi1 gi2 gi3 gi4 qi0 qi1 qi2 qi3 qi4
+ reg_en int_rst int_rst_n bank_en ready g0 g1 g2 g3 g4 q0 q1 q2 q3 q4 vddd vss
+ vvp="build/palm_control.vvp" vddd_level=1.2 threshold_low=0.4 threshold_high=0.6
+ input_delay=50p logic_delay=200p output_slew=100p

* input bridges
* The bridge reports x between its two thresholds, and 0-x-1 on clk would be two
* rising edges in the RTL, so clk, rst_n and en use a single threshold.
aedges [%vd(clk vss) %vd(rst_n vss) %vd(en vss)] [d_clk d_rst_n d_en] palm_edge_in
.model palm_edge_in adc_bridge
+ in_low={0.5 * (threshold_low + threshold_high) * vddd_level}
+ in_high={0.5 * (threshold_low + threshold_high) * vddd_level}
+ rise_delay={input_delay} fall_delay={input_delay}

acodes [%vd(range_5m vss)
+ %vd(gi4 vss) %vd(gi3 vss) %vd(gi2 vss) %vd(gi1 vss) %vd(gi0 vss)
+ %vd(qi4 vss) %vd(qi3 vss) %vd(qi2 vss) %vd(qi1 vss) %vd(qi0 vss)]
+ [d_range_5m d_gi4 d_gi3 d_gi2 d_gi1 d_gi0 d_qi4 d_qi3 d_qi2 d_qi1 d_qi0] palm_code_in
.model palm_code_in adc_bridge
+ in_low={threshold_low * vddd_level} in_high={threshold_high * vddd_level}
+ rise_delay={input_delay} fall_delay={input_delay}

* control rtl
* ivlng maps ports in declaration order and the bits of a vector port msb first.
artl [d_clk d_rst_n d_en d_range_5m d_gi4 d_gi3 d_gi2 d_gi1 d_gi0 d_qi4 d_qi3 d_qi2 d_qi1 d_qi0]
+ [d_reg_en d_int_rst d_int_rst_n d_bank_en d_ready d_g4 d_g3 d_g2 d_g1 d_g0 d_q4 d_q3 d_q2 d_q1 d_q0]
+ palm_rtl
.model palm_rtl d_cosim simulation="ivlng" sim_args=[{vvp}] delay={logic_delay}

* output bridges
aoutputs [d_reg_en d_int_rst d_int_rst_n d_bank_en d_ready d_g4 d_g3 d_g2 d_g1 d_g0 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [%vd(a_reg_en vss) %vd(a_int_rst vss) %vd(a_int_rst_n vss) %vd(a_bank_en vss) %vd(a_ready vss)
+ %vd(a_g4 vss) %vd(a_g3 vss) %vd(a_g2 vss) %vd(a_g1 vss) %vd(a_g0 vss)
+ %vd(a_q4 vss) %vd(a_q3 vss) %vd(a_q2 vss) %vd(a_q1 vss) %vd(a_q0 vss)]
+ palm_out
.model palm_out dac_bridge out_low=0 out_high={vddd_level} out_undef={0.5 * vddd_level}
+ t_rise={output_slew} t_fall={output_slew}

* output buffers
xbuf_reg_en reg_en a_reg_en vddd vss sg13g2_buf_2
xbuf_int_rst int_rst a_int_rst vddd vss sg13g2_buf_2
xbuf_int_rst_n int_rst_n a_int_rst_n vddd vss sg13g2_buf_2
xbuf_bank_en bank_en a_bank_en vddd vss sg13g2_buf_2
xbuf_ready ready a_ready vddd vss sg13g2_buf_2
xbuf_g0 g0 a_g0 vddd vss sg13g2_buf_2
xbuf_g1 g1 a_g1 vddd vss sg13g2_buf_2
xbuf_g2 g2 a_g2 vddd vss sg13g2_buf_2
xbuf_g3 g3 a_g3 vddd vss sg13g2_buf_2
xbuf_g4 g4 a_g4 vddd vss sg13g2_buf_2
xbuf_q0 q0 a_q0 vddd vss sg13g2_buf_2
xbuf_q1 q1 a_q1 vddd vss sg13g2_buf_2
xbuf_q2 q2 a_q2 vddd vss sg13g2_buf_2
xbuf_q3 q3 a_q3 vddd vss sg13g2_buf_2
xbuf_q4 q4 a_q4 vddd vss sg13g2_buf_2
.ends palm_logic
