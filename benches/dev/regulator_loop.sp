* regulator loop gain, broken at the sense input with a large inductor and driven through a large capacitor
.include /tmp/palm_dev/header_tt.spice
.temp 27
.include ../../spice/string_dac_gm.spice
.include ../../spice/rails.spice
.include ../../spice/regulator.spice

.param vddh_value = 3.3
.param vddd_value = 1.2
.param code = 0
.param load = 120
.param decap_per_unit = 0.1p
.param decap_side = 'sqrt(load*decap_per_unit/1.5e-15)*1e-6'
.param bit0 = 'floor(code/1)-2*floor(code/2)'
.param bit1 = 'floor(code/2)-2*floor(code/4)'
.param bit2 = 'floor(code/4)-2*floor(code/8)'
.param bit3 = 'floor(code/8)-2*floor(code/16)'
.param bit4 = 'floor(code/16)-2*floor(code/32)'

vddh vddh 0 {vddh_value}
vddd vddd 0 {vddd_value}
vref_source vref_ideal 0 1.30
rref vref_ideal vref 1k
ven en 0 {vddd_value}
vc0 code0 0 {bit0*vddd_value}
vc1 code1 0 {bit1*vddd_value}
vc2 code2 0 {bit2*vddd_value}
vc3 code3 0 {bit3*vddd_value}
vc4 code4 0 {bit4*vddd_value}

xdac vref code0 code1 code2 code3 code4 en tap vddd 0 string_dac_gm
xreg vddh vddd 0 vref tap en rail sense regulator

* loop break
lbreak rail sense 1g
cinject sense inject 1
vinject inject 0 dc 0 ac 1

* filter load, one finger per unit inverter, and its decap
xloadn out out 0 0 sg13_lv_nmos w={load*0.3u} l=1u ng={load}
xloadp out out rail rail sg13_lv_pmos w={load*2.4u} l=1u ng={load}
xdecap rail 0 cap_cmim w={decap_side} l={decap_side}

* the latch and the open inductor defeat gmin and source stepping without a start point
.param rail_guess = {gm_rail(code)}
.nodeset v(xreg.hon)={vddh_value} v(xreg.hoff)=1.1 v(xreg.pb)={vddh_value-1.1} v(xreg.pg)={vddh_value-1.3}
.nodeset v(rail)={rail_guess} v(sense)={rail_guess} v(tap)={rail_guess} v(xreg.sa)={rail_guess+0.9}
.nodeset v(xreg.sb)={rail_guess+0.9} v(xreg.da)=0.8 v(xreg.n1)=0.9 v(xreg.ss)=2 v(xreg.mid)=2.2

.control
set num_threads=1
op
let op_rail_v = v(rail)
let op_error_mv = (v(rail) - v(tap))*1e3
let op_vddh_ma = -i(vddh)*1e3
print op_rail_v op_error_mv op_vddh_ma
ac dec 40 1k 1g
let loop = -v(rail)/v(sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let pm = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let beyond = loop_deg lt -180
let gain_margin_db = -vecmax(loop_db - 1000*(1 - beyond))
print pm ugf_mhz dc_gain_db gain_margin_db
.endc
.end
