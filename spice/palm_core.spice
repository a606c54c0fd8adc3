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

* current to voltage: 4 diode-connected units per side, 100 mV peak at 28 uA
xload_pn a3p a3p vss vss sg13_lv_nmos w=1.2u l=1u ng=4
xload_pp a3p a3p vdd vdd sg13_lv_pmos w=9.6u l=1u ng=4
xload_nn a3n a3n vss vss sg13_lv_nmos w=1.2u l=1u ng=4
xload_np a3n a3n vdd vdd sg13_lv_pmos w=9.6u l=1u ng=4

* output stage into 2 pF per side
xstage_p a3p outp vdd vss inverter_stage n=6
xstage_n a3n outn vdd vss inverter_stage n=6

.ends palm_core
