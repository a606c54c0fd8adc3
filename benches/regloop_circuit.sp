* regulator loops with the filter as load; the @ fields are filled in by benches/regloop.py

.param code = @code@
.param bit0 = 'floor(code/1)-2*floor(code/2)'
.param bit1 = 'floor(code/2)-2*floor(code/4)'
.param bit2 = 'floor(code/4)-2*floor(code/8)'
.param bit3 = 'floor(code/8)-2*floor(code/16)'
.param bit4 = 'floor(code/16)-2*floor(code/32)'
.param rail_guess = '0.95+code*0.35/31'

* supplies, reference through 1 kohm, control pins through 1 kohm
vvddh vddh 0 {vdd}
vvddd vddd 0 {vddd}
vvref vref_source 0 1.30
rvref vref_source vref 1k
ven en_s 0 {vddd}
ren en_s en 1k
vrst int_rst_s 0 0
rrst int_rst_s int_rst 1k
vrst_n int_rst_n_s 0 {vddd}
rrst_n int_rst_n_s int_rst_n 1k
vbank bank_s 0 0
rbank bank_s bank_en 1k
vc0 c0s 0 {bit0*vddd}
vc1 c1s 0 {bit1*vddd}
vc2 c2s 0 {bit2*vddd}
vc3 c3s 0 {bit3*vddd}
vc4 c4s 0 {bit4*vddd}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k

* rails as in palm_core, each loop broken at its sense input
xdac_gm vref c0 c1 c2 c3 c4 en tap_gm vddd 0 string_dac
xreg_gm vddh vddd 0 vref tap_gm en vdd sense_gm regulator
xdecap_gm vdd 0 cap_cmim w=159u l=159u
xdac_q vref c0 c1 c2 c3 c4 en tap_q vddd 0 string_dac
xreg_q vddh vddd 0 vref tap_q en vddq sense_q regulator
xdecap_q vddq 0 cap_cmim w=106u l=106u
lbreak_gm vdd sense_gm @break@
cinject_gm sense_gm inject_gm @inject@
vinject_gm inject_gm 0 dc 0 ac 1
lbreak_q vddq sense_q @break@
cinject_q sense_q inject_q @inject@
vinject_q inject_q 0 dc 0 ac 0

* filter load, as in palm_core, with the Norton source and 2 pF loads
rsource_p inp source_mid 20k
rsource_n inn source_mid 20k
xsection1 inp inn a1p a1n vdd vddq 0 int_rst int_rst_n bank_en section1
xsection2 a1p a1n a2p a2n vdd vddq 0 int_rst int_rst_n bank_en section2
xsection3 a2p a2n a3p a3n vdd vddq 0 int_rst int_rst_n bank_en section3
xload_pn a3p a3p 0 0 sg13_lv_nmos w=1.2u l=1u ng=4
xload_pp a3p a3p vdd vdd sg13_lv_pmos w=9.6u l=1u ng=4
xload_nn a3n a3n 0 0 sg13_lv_nmos w=1.2u l=1u ng=4
xload_np a3n a3n vdd vdd sg13_lv_pmos w=9.6u l=1u ng=4
xstage_p a3p outp vdd 0 inverter_stage n=6
xstage_n a3n outn vdd 0 inverter_stage n=6
cloadp outp 0 2p
cloadn outn 0 2p

.nodeset v(vdd)={rail_guess} v(sense_gm)={rail_guess} v(tap_gm)={rail_guess}
.nodeset v(vddq)={rail_guess} v(sense_q)={rail_guess} v(tap_q)={rail_guess}
.nodeset v(xreg_gm.hon)={vdd} v(xreg_gm.hoff)=1.1 v(xreg_gm.pb)={vdd-1.1} v(xreg_gm.pg)={vdd-1.3}
.nodeset v(xreg_q.hon)={vdd} v(xreg_q.hoff)=1.1 v(xreg_q.pb)={vdd-1.1} v(xreg_q.pg)={vdd-1.3}
.option method=gear reltol=1e-4

