* section2: pole 0.8317 fp Q 2.22, zero 1.8275 fp

.subckt section2 inp inn outp outn vdd vddq vss int_rst int_rst_n bank_en

* input mirror: a = 16/24 to node 1, d = 7/24 to the output
xmirror_p inp n1p outp vdd vss current_mirror nin=24 n1=16 n2=7
xmirror_n inn n1n outn vdd vss current_mirror nin=24 n1=16 n2=7

* gA = 3 units, node 2 back to node 1 (inverting)
xga1 n2n n2p n1p n1n vdd vddq vss transconductor
xga2 n2n n2p n1p n1n vdd vddq vss transconductor
xga3 n2n n2p n1p n1n vdd vddq vss transconductor

* gQ = 2 units, damping; Q = rho gA / gQ with rho = 1.483
xgq1 n1n n1p n1p n1n vdd vddq vss transconductor
xgq2 n1n n1p n1p n1n vdd vddq vss transconductor

* gB = 1 unit, node 1 to node 2
xgb1 n1p n1n n2p n2n vdd vddq vss transconductor

* c1 = 1 unit (inverting) against the mirror feedthrough
xc1a n1n n1p outp outn vdd vddq vss transconductor

* c2 = 5 units places the zero pair
xc2a n2p n2n outp outn vdd vddq vss transconductor
xc2b n2p n2n outp outn vdd vddq vss transconductor
xc2c n2p n2n outp outn vdd vddq vss transconductor
xc2d n2p n2n outp outn vdd vddq vss transconductor
xc2e n2p n2n outp outn vdd vddq vss transconductor

* node 1: 6.386 pF per side in all, 118 unit capacitors on 0.49 pF of device and wire load
xcap1p n1p vss section2_node1_main
xcap1n n1n vss section2_node1_main
cwire1p n1p vss 20f
cwire1n n1n vss 20f

* node 2: 0.867 pF per side in all, 12 unit capacitors on 0.27 pF of device and wire load
xcap2p n2p vss section2_node2_main
xcap2n n2n vss section2_node2_main
cwire2p n2p vss 20f
cwire2n n2n vss 20f

* 5 MHz banks and switches as in section1
xbank1p n1p bank1p section2_node1_bank
xbank1n n1n bank1n section2_node1_bank
xswitch1p bank1p bank_en vss vss sg13_lv_nmos w=51u l=0.13u ng=4
xswitch1n bank1n bank_en vss vss sg13_lv_nmos w=51u l=0.13u ng=4
xbank2p n2p bank2p section2_node2_bank
xbank2n n2n bank2n section2_node2_bank
xswitch2p bank2p bank_en vss vss sg13_lv_nmos w=6.9u l=0.13u ng=1
xswitch2n bank2n bank_en vss vss sg13_lv_nmos w=6.9u l=0.13u ng=1

* integrator reset
xreset1n n1p int_rst n1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset1p n1p int_rst_n n1n vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset2n n2p int_rst n2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset2p n2p int_rst_n n2n vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends section2
