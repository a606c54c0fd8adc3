* section2: pole 0.8317 fp Q 2.22, zero 1.8275 fp

.subckt section2 inp inn outp outn vdd vddq vss int_rst int_rst_n bank_en

* input mirror: a = 16/24 to node 1, d = 7/24 to the output
xmirror_p inp n1p outp vdd vss current_mirror nin=24 n1=16 n2=7
xmirror_n inn n1n outn vdd vss current_mirror nin=24 n1=16 n2=7

* gA = 3 units, node 2 back to node 1 (inverting)
xga1 n2n n2p n1p n1n vdd vddq vss transconductor
xga2 n2n n2p n1p n1n vdd vddq vss transconductor
xga3 n2n n2p n1p n1n vdd vddq vss transconductor

* gQ = 2 units, damping; rho = 1.576 gives Q 2.22 with the node loss that sets section 1
xgq1 n1n n1p n1p n1n vdd vddq vss transconductor
xgq2 n1n n1p n1p n1n vdd vddq vss transconductor

* gB = 3 units, node 1 to node 2
xgb1 n1p n1n n2p n2n vdd vddq vss transconductor
xgb2 n1p n1n n2p n2n vdd vddq vss transconductor
xgb3 n1p n1n n2p n2n vdd vddq vss transconductor

* gD = 1 damping inverter on vdd per side, for the loss that the wide cross pairs remove
xdamp1pp n1p n1p vdd vdd sg13_lv_pmos w=4.8u l=2u ng=1 $ the unit inverter's pmos, so the damping tracks gm over the corners
xdamp1pn n1p n1p vss vss sg13_lv_nmos w=0.6u l=2u ng=1 $ the unit inverter's nmos, Wp/Wn 8 keeps node 1 at Vdd/2
xdamp1np n1n n1n vdd vdd sg13_lv_pmos w=4.8u l=2u ng=1 $ the unit inverter's pmos, so the damping tracks gm over the corners
xdamp1nn n1n n1n vss vss sg13_lv_nmos w=0.6u l=2u ng=1 $ the unit inverter's nmos, Wp/Wn 8 keeps node 1 at Vdd/2

* c1 = 1 unit (inverting) against the mirror feedthrough
xc1a n1n n1p outp outn vdd vddq vss transconductor

* c2 = 5 units places the zero pair
xc2a n2p n2n outp outn vdd vddq vss transconductor
xc2b n2p n2n outp outn vdd vddq vss transconductor
xc2c n2p n2n outp outn vdd vddq vss transconductor
xc2d n2p n2n outp outn vdd vddq vss transconductor
xc2e n2p n2n outp outn vdd vddq vss transconductor

* node 1: 5.527 pF per side in all, 74 unit capacitors on 1.80 pF of device and wire load as designed;
* the drawn counts (LAYOUT_UNITS) are in spice/capacitors.spice and the wiring comes from extraction
xcap1p n1p vss section2_node1_main
xcap1n n1n vss section2_node1_main

* node 2: 2.059 pF per side in all, 13 unit capacitors on 1.41 pF of device and wire load
xcap2p n2p vss section2_node2_main
xcap2n n2n vss section2_node2_main

* 5 MHz banks and switches as in section1, f0 0.35% below half its 10 MHz value
xbank1p n1p bank1p section2_node1_bank
xbank1n n1n bank1n section2_node1_bank
xswitch1p bank1p bank_en vss vss sg13_lv_nmos w=52.5u l=0.13u ng=5
xswitch1n bank1n bank_en vss vss sg13_lv_nmos w=52.5u l=0.13u ng=5
xbank2p n2p bank2p section2_node2_bank
xbank2n n2n bank2n section2_node2_bank
xswitch2p bank2p bank_en vss vss sg13_lv_nmos w=21.1u l=0.13u ng=2
xswitch2n bank2n bank_en vss vss sg13_lv_nmos w=21.1u l=0.13u ng=2

* integrator reset
xreset1n n1p int_rst n1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset1p n1p int_rst_n n1n vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset2n n2p int_rst n2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset2p n2p int_rst_n n2n vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends section2
