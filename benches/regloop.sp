* regloop: both rail regulators with the filter as load, loops broken at the sense inputs, codes 0, 16 and 31
.include $ROOT/spice/rails.spice
.include $ROOT/spice/string_dac_gm.spice
.include $ROOT/spice/string_dac_q.spice

* code pins from the code, the rail guess from the generated table
.param code = 16
.param bit0 = 'floor(code/1)-2*floor(code/2)'
.param bit1 = 'floor(code/2)-2*floor(code/4)'
.param bit2 = 'floor(code/4)-2*floor(code/8)'
.param bit3 = 'floor(code/8)-2*floor(code/16)'
.param bit4 = 'floor(code/16)-2*floor(code/32)'
.param gm_guess = 'code == 0 ? gm_rail_0 : (code == 16 ? gm_rail_16 : gm_rail_31)'
.param q_guess = 'code == 0 ? q_rail_0 : (code == 16 ? q_rail_16 : q_rail_31)'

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

* rails as in palm_core, each rail current through an ammeter
xdac_gm vref c0 c1 c2 c3 c4 en tap_gm vddd 0 string_dac_gm
xreg_gm vddh vddd 0 vref tap_gm en out_gm sense_gm regulator
vload_gm out_gm vdd 0
xdecap_gm vdd 0 cap_cmim w=159u l=159u
xdac_q vref c0 c1 c2 c3 c4 en tap_q vddd 0 string_dac_q
xreg_q vddh vddd 0 vref tap_q en out_q sense_q regulator
vload_q out_q vddq 0
xdecap_q vddq 0 cap_cmim w=106u l=106u

* each loop is broken by a series source in its sense line, which carries the ac drive and no
* dc. the operating point is then the closed loop's, and the other rail stays regulated while
* one loop is measured
.param ac_gm = 0
.param ac_q = 0
vbreak_gm sense_gm vdd dc 0 ac {ac_gm}
vbreak_q sense_q vddq dc 0 ac {ac_q}

* filter load, as in palm_core, with the Norton source and 2 pF loads
rsource_p inp source_mid 20k
rsource_n inn source_mid 20k
xsection1 inp inn a1p a1n vdd vddq 0 int_rst int_rst_n bank_en section1
xsection2 a1p a1n a2p a2n vdd vddq 0 int_rst int_rst_n bank_en section2
xsection3 a2p a2n a3p a3n vdd vddq 0 int_rst int_rst_n bank_en section3
xoutput a3p a3n outp outn vdd 0 output_stage
cloadp outp 0 2p
cloadn outn 0 2p

* start at the code's rails with each level-shifter latch set and the ota near its bias
.nodeset v(vdd)={gm_guess} v(out_gm)={gm_guess} v(sense_gm)={gm_guess} v(tap_gm)={gm_guess}
.nodeset v(vddq)={q_guess} v(out_q)={q_guess} v(sense_q)={q_guess} v(tap_q)={q_guess}
.nodeset v(xreg_gm.hon)={vdd} v(xreg_gm.hoff)=1.1 v(xreg_gm.pb)={vdd-1.1} v(xreg_gm.pg)={vdd-1.3}
.nodeset v(xreg_q.hon)={vdd} v(xreg_q.hoff)=1.1 v(xreg_q.pb)={vdd-1.1} v(xreg_q.pg)={vdd-1.3}
.nodeset v(xreg_gm.sa)={gm_guess+0.9} v(xreg_gm.sb)={gm_guess+0.9} v(xreg_gm.da)=0.8 v(xreg_gm.n1)=0.9 v(xreg_gm.mid)={vdd-1.1}
.nodeset v(xreg_q.sa)={q_guess+0.9} v(xreg_q.sb)={q_guess+0.9} v(xreg_q.da)=0.8 v(xreg_q.n1)=0.9 v(xreg_q.mid)={vdd-1.1}

* rshunt puts 1 pS on every node, because without it the first Newton step inside a DAC string
* can be singular at the slow corners
.option method=gear reltol=1e-4 rshunt=1e12

* each analysis starts from a freshly loaded circuit. at ss_cold and code 0 Newton, gmin
* stepping and source stepping all fail, and ngspice's transient operating point converges
* from a fresh load but not when the ac follows a transient in the same load
* (doc/failures.rst)
.control
set first = 1
foreach code 0 16 31
  alterparam code = $code
  alterparam ac_gm = 0
  alterparam ac_q = 0
  reset

  * currents from a short transient off the operating point
  tran 1n 300n
  meas tran load_gm avg i(vload_gm) from=200n to=300n
  meas tran load_q avg i(vload_q) from=200n to=300n
  meas tran load_vddh avg i(vvddh) from=200n to=300n
  let current_vdd = load_gm*1e3
  let current_vddq = load_q*1e3
  let vddh_load = -load_vddh*1e3
  echo current_vdd_ma_code$code = $&current_vdd
  echo current_vddq_ma_code$code = $&current_vddq
  echo vddh_load_ma_code$code = $&vddh_load

  * gm loop
  alterparam ac_gm = 1
  reset
  ac dec 40 10k 1g
  let loop = -v(vdd)/v(sense_gm)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac ugf_gm when loop_db=0 cross=1
  meas ac phase_gm find loop_phase when loop_db=0 cross=1
  let pm = 180 + phase_gm
  let pm_gm = pm - 360*floor((pm + 180)/360)
  let dc_loop = loop_db[0]
  let ugf = ugf_gm/1e6
  echo dc_loop_db_vdd_code$code = $&dc_loop
  echo ugf_vdd_mhz_code$code = $&ugf
  echo pm_vdd_deg_code$code = $&pm_gm
  if $first
    set pm_vdd_worst = $&pm_gm
  end
  if pm_gm < $pm_vdd_worst
    set pm_vdd_worst = $&pm_gm
  end

  * rail pole, where the pass stage's gain from pg to the rail falls by 3 dB
  let stage = mag(v(vdd)/v(xreg_gm.pg))
  let stage_edge = stage[0]/sqrt(2)
  meas ac pole_gm when stage=stage_edge fall=1
  let pole = pole_gm/1e6
  echo pole_vdd_mhz_code$code = $&pole

  * q loop
  alterparam ac_gm = 0
  alterparam ac_q = 1
  reset
  ac dec 40 10k 1g
  let loop = -v(vddq)/v(sense_q)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac ugf_q when loop_db=0 cross=1
  meas ac phase_q find loop_phase when loop_db=0 cross=1
  let pm = 180 + phase_q
  let pm_q = pm - 360*floor((pm + 180)/360)
  let dc_loop = loop_db[0]
  let ugf = ugf_q/1e6
  echo dc_loop_db_vddq_code$code = $&dc_loop
  echo ugf_vddq_mhz_code$code = $&ugf
  echo pm_vddq_deg_code$code = $&pm_q
  if $first
    set pm_vddq_worst = $&pm_q
  end
  if pm_q < $pm_vddq_worst
    set pm_vddq_worst = $&pm_q
  end

  let stage = mag(v(vddq)/v(xreg_q.pg))
  let stage_edge = stage[0]/sqrt(2)
  meas ac pole_q when stage=stage_edge fall=1
  let pole = pole_q/1e6
  echo pole_vddq_mhz_code$code = $&pole

  set first = 0
end
echo pm_vdd_deg = $pm_vdd_worst
echo pm_vddq_deg = $pm_vddq_worst
.endc
.end
