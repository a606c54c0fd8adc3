* section1: band-edge biquad, pole 1.0094 fp Q 9.51, zero 1.4357 fp

.subckt section1 inp inn outp outn vdd vddq vss int_rst int_rst_n bank_en

* input mirror: a = 10/4 to node 1, d = 7/4 to the output
xmirror_p inp n1p outp vdd vss current_mirror nin=4 n1=10 n2=7
xmirror_n inn n1n outn vdd vss current_mirror nin=4 n1=10 n2=7

* gA = 7 units, node 2 back to node 1 (inverting)
xga1 n2n n2p n1p n1n vdd vddq vss transconductor
xga2 n2n n2p n1p n1n vdd vddq vss transconductor
xga3 n2n n2p n1p n1n vdd vddq vss transconductor
xga4 n2n n2p n1p n1n vdd vddq vss transconductor
xga5 n2n n2p n1p n1n vdd vddq vss transconductor
xga6 n2n n2p n1p n1n vdd vddq vss transconductor
xga7 n2n n2p n1p n1n vdd vddq vss transconductor

* gQ = 1 unit, damping; rho = 1.359, Q 9.51 once q_code has set the node loss
xgq1 n1n n1p n1p n1n vdd vddq vss transconductor

* gB = 4 units, node 1 to node 2
xgb1 n1p n1n n2p n2n vdd vddq vss transconductor
xgb2 n1p n1n n2p n2n vdd vddq vss transconductor
xgb3 n1p n1n n2p n2n vdd vddq vss transconductor
xgb4 n1p n1n n2p n2n vdd vddq vss transconductor

* gD = 2 damping inverters on vdd per side, for the loss that the wide cross pairs remove
xdamp1pp n1p n1p vdd vdd sg13_lv_pmos w=4.8u l=2u ng=1 $ the unit inverter's pmos, so the damping tracks gm over the corners
xdamp1pn n1p n1p vss vss sg13_lv_nmos w=0.6u l=2u ng=1 $ the unit inverter's nmos, Wp/Wn 8 keeps node 1 at Vdd/2
xdamp1np n1n n1n vdd vdd sg13_lv_pmos w=4.8u l=2u ng=1 $ the unit inverter's pmos, so the damping tracks gm over the corners
xdamp1nn n1n n1n vss vss sg13_lv_nmos w=0.6u l=2u ng=1 $ the unit inverter's nmos, Wp/Wn 8 keeps node 1 at Vdd/2
xdamp2pp n1p n1p vdd vdd sg13_lv_pmos w=4.8u l=2u ng=1 $ the unit inverter's pmos, so the damping tracks gm over the corners
xdamp2pn n1p n1p vss vss sg13_lv_nmos w=0.6u l=2u ng=1 $ the unit inverter's nmos, Wp/Wn 8 keeps node 1 at Vdd/2
xdamp2np n1n n1n vdd vdd sg13_lv_pmos w=4.8u l=2u ng=1 $ the unit inverter's pmos, so the damping tracks gm over the corners
xdamp2nn n1n n1n vss vss sg13_lv_nmos w=0.6u l=2u ng=1 $ the unit inverter's nmos, Wp/Wn 8 keeps node 1 at Vdd/2

* c1 = 1 unit (inverting) cancels the s term of the mirror feedthrough
xc1a n1n n1p outp outn vdd vddq vss transconductor

* c2 = 5 units places the zero pair
xc2a n2p n2n outp outn vdd vddq vss transconductor
xc2b n2p n2n outp outn vdd vddq vss transconductor
xc2c n2p n2n outp outn vdd vddq vss transconductor
xc2d n2p n2n outp outn vdd vddq vss transconductor
xc2e n2p n2n outp outn vdd vddq vss transconductor

* node 1: 9.43 pF per side in all, 139 unit capacitors in the design on 2.50 pF of device and wire
* load; the drawn count and trim, set on the extracted wiring, are in spice/capacitors.spice
xcap1p n1p vss section1_node1_main
xcap1n n1n vss section1_node1_main

* node 2: 2.70 pF per side in all, 14 unit capacitors in the design on 2.00 pF of device and wire load
xcap2p n2p vss section1_node2_main
xcap2n n2n vss section1_node2_main

* 5 MHz banks: node 2's doubles its node, node 1's is set so that f0 halves exactly
* switch width about 8 um per pF of bank keeps the bank's series RC equal on every node
xbank1p n1p bank1p section1_node1_bank
xbank1n n1n bank1n section1_node1_bank
xswitch1p bank1p bank_en vss vss sg13_lv_nmos w=83.6u l=0.13u ng=9
xswitch1n bank1n bank_en vss vss sg13_lv_nmos w=83.6u l=0.13u ng=9
xbank2p n2p bank2p section1_node2_bank
xbank2n n2n bank2n section1_node2_bank
xswitch2p bank2p bank_en vss vss sg13_lv_nmos w=19.2u l=0.13u ng=2
xswitch2n bank2n bank_en vss vss sg13_lv_nmos w=19.2u l=0.13u ng=2

* integrator reset: small gates, 10 pF discharges in tens of ns
xreset1n n1p int_rst n1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset1p n1p int_rst_n n1n vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset2n n2p int_rst n2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset2p n2p int_rst_n n2n vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends section1
