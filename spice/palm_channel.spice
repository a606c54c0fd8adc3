* palm_channel: top level with the control logic

.subckt palm_channel inp inn outp outn vddh vddd vss vref clk rst_n en range_5m
+ gi0 gi1 gi2 gi3 gi4 qi0 qi1 qi2 qi3 qi4 ready vvp="build/palm_control.vvp" vddd_level=1.2

xlogic clk rst_n en range_5m gi0 gi1 gi2 gi3 gi4 qi0 qi1 qi2 qi3 qi4
+ reg_en int_rst int_rst_n bank_en ready g0 g1 g2 g3 g4 q0 q1 q2 q3 q4 vddd vss
+ palm_logic vvp={vvp} vddd_level={vddd_level}

xcore inp inn outp outn vddh vddd vss vref reg_en int_rst int_rst_n bank_en
+ g0 g1 g2 g3 g4 q0 q1 q2 q3 q4 palm_core

.ends palm_channel
