* regulator enable transient with the dac, vref steady at 1.30 V through 1 kohm
.include /tmp/palm_dev/header_tt.spice
.temp 27
.include ../../spice/string_dac_gm.spice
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
ven en_source 0 pulse(0 {vddd_value} 200n 1n 1n 3.4u 20u)
ren en_source en 1k
vc0 code0 0 {bit0*vddd_value}
vc1 code1 0 {bit1*vddd_value}
vc2 code2 0 {bit2*vddd_value}
vc3 code3 0 {bit3*vddd_value}
vc4 code4 0 {bit4*vddd_value}

xdac vref code0 code1 code2 code3 code4 en tap vddd 0 string_dac_gm
xreg vddh vddd 0 vref tap en rail regulator

* filter load, one finger per unit inverter, and its decap
xloadn out out 0 0 sg13_lv_nmos w={load*0.3u} l=1u ng={load}
xloadp out out rail rail sg13_lv_pmos w={load*2.4u} l=1u ng={load}
xdecap rail 0 cap_cmim w={decap_side} l={decap_side}

.option method=gear reltol=1e-4

* disabled start: the latch is bistable and the open string floats, so give the solver the state
.nodeset v(xreg.xcore.hoff)={vddh_value} v(xreg.xcore.hon)=1.1 v(xreg.xcore.pg)={vddh_value}
.nodeset v(xreg.xcore.pb)={vddh_value} v(rail)=0 v(tap)=1.3 v(xdac.bottom)=1.3

.control
set num_threads=1
tran 1n 4.0u
meas tran final avg v(rail) from=3.0u to=3.2u
meas tran peak_v max v(rail) from=200n to=3.6u
meas tran vref_ua avg i(vref_source) from=3.0u to=3.2u
let below = final - 16m
meas tran last_below when v(rail)=below cross=last from=200n to=3.2u
meas tran tap_final avg v(tap) from=3.0u to=3.2u
let settle_ns = (last_below - 200n)*1e9
let overshoot_mv = (peak_v - final)*1e3
let rail_v = final
let vref_ua = -vref_ua*1e6
let rail_error_mv = (final - tap_final)*1e3
print settle_ns peak_v overshoot_mv rail_v rail_error_mv vref_ua

* disabled, before en rises and after it falls at 3.6 us
meas tran off_vddh avg i(vddh) from=100n to=190n
meas tran off_vref avg i(vref_source) from=100n to=190n
meas tran off_vddd avg i(vddd) from=100n to=190n
meas tran off_rail find v(rail) at=3.7u
meas tran off_rail_end find v(rail) at=4.0u
meas tran off_pg find v(xreg.xcore.pg) at=4.0u
let off_vddh_na = -off_vddh*1e9
let off_vref_na = -off_vref*1e9
let off_vddd_na = -off_vddd*1e9
let off_rail_mv = off_rail*1e3
let off_rail_end_mv = off_rail_end*1e3
print off_vddh_na off_vref_na off_vddd_na off_rail_mv off_rail_end_mv off_pg

* hv stress
define worst(x, y) (x + y + abs(x - y))/2
define dgs(nd, ng, ns) worst(worst(vecmax(abs(nd - ng)), vecmax(abs(nd - ns))), vecmax(abs(ng - ns)))
define bulk(nd, ng, ns, nb) worst(worst(vecmax(abs(nb - nd)), vecmax(abs(nb - ng))), vecmax(abs(nb - ns)))
let stress_dgs_v = 0
let stress_bulk_v = 0
* begin stress list, studies/dev_rails.py --stress-list rewrites it from spice/regulator.spice
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.enb), v(en), 0))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.enb), v(en), 0, 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.enb), v(en), v(vddd)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.enb), v(en), v(vddd), v(vddd)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.lsa1), v(en), 0))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.lsa1), v(en), 0, 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.lsa2), v(xreg.xcore.enb), 0))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.lsa2), v(xreg.xcore.enb), 0, 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.lsx1), v(vddd), v(xreg.xcore.lsa1)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.lsx1), v(vddd), v(xreg.xcore.lsa1), 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.lsx2), v(vddd), v(xreg.xcore.lsa2)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.lsx2), v(vddd), v(xreg.xcore.lsa2), 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.lsx1), v(vddd), v(xreg.xcore.hoff)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.lsx1), v(vddd), v(xreg.xcore.hoff), v(xreg.xcore.hoff)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.lsx2), v(vddd), v(xreg.xcore.hon)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.lsx2), v(vddd), v(xreg.xcore.hon), v(xreg.xcore.hon)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.hoff), v(xreg.xcore.hon), v(vddh)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.hoff), v(xreg.xcore.hon), v(vddh), v(vddh)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.hon), v(xreg.xcore.hoff), v(vddh)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.hon), v(xreg.xcore.hoff), v(vddh), v(vddh)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.nr), v(xreg.xcore.enb), v(vref)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.nr), v(xreg.xcore.enb), v(vref), v(vref)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.nbias), v(xreg.xcore.nbias), 0))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.nbias), v(xreg.xcore.nbias), 0, 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.nbias), v(xreg.xcore.enb), 0))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.nbias), v(xreg.xcore.enb), 0, 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.nbc), v(xreg.xcore.nbias), 0))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.nbc), v(xreg.xcore.nbias), 0, 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.pb), v(vddd), v(xreg.xcore.nbc)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.pb), v(vddd), v(xreg.xcore.nbc), 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.pb), v(xreg.xcore.pb), v(vddh)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.pb), v(xreg.xcore.pb), v(vddh), v(vddh)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.pb), v(xreg.xcore.hon), v(vddh)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.pb), v(xreg.xcore.hon), v(vddh), v(vddh)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.ssm), v(xreg.xcore.pb), v(vddh)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.ssm), v(xreg.xcore.pb), v(vddh), v(vddh)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.ss), v(vddd), v(xreg.xcore.ssm)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.ss), v(vddd), v(xreg.xcore.ssm), v(xreg.xcore.ssm)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.ss), v(xreg.xcore.ss), v(xreg.xcore.ssd1)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.ss), v(xreg.xcore.ss), v(xreg.xcore.ssd1), 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.ssd1), v(xreg.xcore.ssd1), v(xreg.xcore.ssd2)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.ssd1), v(xreg.xcore.ssd1), v(xreg.xcore.ssd2), 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.ssd2), v(xreg.xcore.ssd2), 0))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.ssd2), v(xreg.xcore.ssd2), 0, 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.ss), v(xreg.xcore.enb), 0))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.ss), v(xreg.xcore.enb), 0, 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.sa), v(xreg.xcore.pb), v(vddh)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.sa), v(xreg.xcore.pb), v(vddh), v(vddh)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.sb), v(xreg.xcore.pb), v(vddh)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.sb), v(xreg.xcore.pb), v(vddh), v(vddh)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.da), v(tap), v(xreg.xcore.sa)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.da), v(tap), v(xreg.xcore.sa), v(xreg.xcore.sa)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.da), v(xreg.xcore.ss), v(xreg.xcore.sa)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.da), v(xreg.xcore.ss), v(xreg.xcore.sa), v(xreg.xcore.sa)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.n1), v(rail), v(xreg.xcore.sb)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.n1), v(rail), v(xreg.xcore.sb), v(xreg.xcore.sb)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.da), v(xreg.xcore.da), v(xreg.xcore.c1)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.da), v(xreg.xcore.da), v(xreg.xcore.c1), 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.n1), v(xreg.xcore.da), v(xreg.xcore.c1)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.n1), v(xreg.xcore.da), v(xreg.xcore.c1), 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.c1), v(en), 0))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.c1), v(en), 0, 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.n1), v(en), v(vref)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.n1), v(en), v(vref), v(vref)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.c2), v(xreg.xcore.n1), v(xreg.xcore.c3)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.c2), v(xreg.xcore.n1), v(xreg.xcore.c3), 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.c3), v(en), 0))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.c3), v(en), 0, 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.pg), v(vddd), v(xreg.xcore.c2)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.pg), v(vddd), v(xreg.xcore.c2), 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.pg), v(xreg.xcore.pb), v(vddh)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.pg), v(xreg.xcore.pb), v(vddh), v(vddh)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.pg), v(xreg.xcore.hon), v(vddh)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.pg), v(xreg.xcore.hon), v(vddh), v(vddh)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.mid), v(xreg.xcore.pg), v(vddh)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.mid), v(xreg.xcore.pg), v(vddh), v(vddh)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(rail), v(vddd), v(xreg.xcore.mid)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(rail), v(vddd), v(xreg.xcore.mid), v(xreg.xcore.mid)))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(rail), v(xreg.xcore.enb), v(xreg.xcore.pdm)))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(rail), v(xreg.xcore.enb), v(xreg.xcore.pdm), 0))
let stress_dgs_v = worst(stress_dgs_v, dgs(v(xreg.xcore.pdm), v(xreg.xcore.enb), 0))
let stress_bulk_v = worst(stress_bulk_v, bulk(v(xreg.xcore.pdm), v(xreg.xcore.enb), 0, 0))
* end stress list
print stress_dgs_v stress_bulk_v
.endc
.end
