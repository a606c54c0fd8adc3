* section3: pole 0.4704 fp Q 0.70, zero 4.6249 fp

.subckt section3 inp inn outp outn vdd vddq vss int_rst int_rst_n bank_en

* input mirror: a = 16/33 to node 1, d = 1/33 to the output
* the zero lies at 9.8 times the pole, so d is small and the s term is left
* uncancelled: the zeros keep a Q of 6.9, which moves the response by under 0.1 dB
xmirror_p inp n1p outp vdd vss current_mirror nin=33 n1=16 n2=1
xmirror_n inn n1n outn vdd vss current_mirror nin=33 n1=16 n2=1

* gA = 1 unit, node 2 back to node 1 (inverting)
xga1 n2n n2p n1p n1n vdd vddq vss transconductor

* gQ = 2 units, damping; rho = 1.438 gives Q 0.70 with the node loss that sets section 1
xgq1 n1n n1p n1p n1n vdd vddq vss transconductor
xgq2 n1n n1p n1p n1n vdd vddq vss transconductor

* gB = 1 unit, node 1 to node 2
xgb1 n1p n1n n2p n2n vdd vddq vss transconductor

* c2 = 6 units places the zero pair
xc2a n2p n2n outp outn vdd vddq vss transconductor
xc2b n2p n2n outp outn vdd vddq vss transconductor
xc2c n2p n2n outp outn vdd vddq vss transconductor
xc2d n2p n2n outp outn vdd vddq vss transconductor
xc2e n2p n2n outp outn vdd vddq vss transconductor
xc2f n2p n2n outp outn vdd vddq vss transconductor

* node 1: 2.716 pF per side in all, 33 unit capacitors and a 0.41-unit trim on 1.02 pF of device and
* wire load as designed, so that C1 C2 holds f0 with node 2 at 7 units; the drawn counts and trim
* (LAYOUT_UNITS) are in spice/capacitors.spice and the wiring comes from extraction
xcap1p n1p vss section3_node1_main
xcap1n n1n vss section3_node1_main

* node 2: 1.227 pF per side in all, 7 unit capacitors on 0.89 pF of device and wire load
xcap2p n2p vss section3_node2_main
xcap2n n2n vss section3_node2_main

* 5 MHz banks and switches as in section1, f0 2.4% below half its 10 MHz value and Q 3.5%
* lower, since the output pole lies twice as far out in that range
xbank1p n1p bank1p section3_node1_bank
xbank1n n1n bank1n section3_node1_bank
xswitch1p bank1p bank_en vss vss sg13_lv_nmos w=25.9u l=0.13u ng=3
xswitch1n bank1n bank_en vss vss sg13_lv_nmos w=25.9u l=0.13u ng=3
xbank2p n2p bank2p section3_node2_bank
xbank2n n2n bank2n section3_node2_bank
xswitch2p bank2p bank_en vss vss sg13_lv_nmos w=12.5u l=0.13u ng=1
xswitch2n bank2n bank_en vss vss sg13_lv_nmos w=12.5u l=0.13u ng=1

* integrator reset
xreset1n n1p int_rst n1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset1p n1p int_rst_n n1n vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset2n n2p int_rst n2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset2p n2p int_rst_n n2n vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends section3
