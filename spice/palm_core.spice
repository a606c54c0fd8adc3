* palm_core: filter, rails and output stage, driven by the control outputs

.subckt palm_core inp inn outp outn vddh vddd vss vref reg_en int_rst int_rst_n bank_en
+ g0 g1 g2 g3 g4 q0 q1 q2 q3 q4

* gm rail
xdac_gm vref g0 g1 g2 g3 g4 reg_en tap_gm vddd vss string_dac_gm
* sense taken at the rail itself; decap 0.1 pF per unit load, about 380 units
xregulator_gm vddh vddd vss vref tap_gm reg_en vdd vdd regulator
xdecap_gm vdd vss cap_cmim w=159u l=159u

* q rail
xdac_q vref q0 q1 q2 q3 q4 reg_en tap_q vddd vss string_dac_q
* about 170 unit loads on vddq
xregulator_q vddh vddd vss vref tap_q reg_en vddq vddq regulator
xdecap_q vddq vss cap_cmim w=106u l=106u

* three sections, band edge first
xsection1 inp inn a1p a1n vdd vddq vss int_rst int_rst_n bank_en section1
xsection2 a1p a1n a2p a2n vdd vddq vss int_rst int_rst_n bank_en section2
xsection3 a2p a2n a3p a3n vdd vddq vss int_rst int_rst_n bank_en section3

* diode loads and output stage, into 2 pF per side
xoutput a3p a3n outp outn vdd vss output_stage

.ends palm_core
