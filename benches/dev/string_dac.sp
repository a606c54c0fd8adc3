* string_dac_gm development bench: static tap error over codes and settling after en rises
.include /tmp/palm_dev/header_tt.spice
.temp 27
.include ../../spice/string_dac_gm.spice
.include ../../spice/rails.spice

.param vddd_value = 1.2
.param code = 0
.param bit0 = 'floor(code/1)-2*floor(code/2)'
.param bit1 = 'floor(code/2)-2*floor(code/4)'
.param bit2 = 'floor(code/4)-2*floor(code/8)'
.param bit3 = 'floor(code/8)-2*floor(code/16)'
.param bit4 = 'floor(code/16)-2*floor(code/32)'

vref_source vref_ideal 0 1.30
rref vref_ideal vref 1k
vddd vddd 0 {vddd_value}
ven en 0 pulse(0 {vddd_value} 100n 1n 1n 10u 20u)
vc0 code0 0 {bit0*vddd_value}
vc1 code1 0 {bit1*vddd_value}
vc2 code2 0 {bit2*vddd_value}
vc3 code3 0 {bit3*vddd_value}
vc4 code4 0 {bit4*vddd_value}

xdac vref code0 code1 code2 code3 code4 en tap vddd 0 string_dac_gm
videal ideal 0 {gm_rail(code)}

* regulator input gate, source and well near their operating level
vinput_source input_source 0 2.1
xinput 0 tap input_source input_source sg13_hv_pmos w=8u l=1u

.control
set num_threads=1
let worst = 0
let worst_code = 0
let worst_settle_ns = 0
let code_now = 0
while code_now < 32
  alterparam code = $&code_now
  reset
  tran 2n 1.5u
  meas tran settled find v(tap) at=1.5u
  meas tran iref find i(vref_source) at=1.5u
  meas tran ideal find v(ideal) at=1.5u
  let error = settled - ideal
  let outside = abs(v(tap) - settled) gt 2m
  let settle_ns = vecmax(time*outside)*1e9 - 100
  if settle_ns < 0
    let settle_ns = 0
  end
  if settle_ns > worst_settle_ns
    let worst_settle_ns = settle_ns
  end
  let error_mv = error*1e3
  echo "code $&code_now tap $&settled error_mv $&error_mv settle_ns $&settle_ns"
  if abs(error) > abs(worst)
    let worst = error
    let worst_code = code_now
  end
  let code_now = code_now + 1
end
let worst_mv = worst*1e3
let iref_ua = -iref*1e6
print worst_mv worst_code worst_settle_ns iref_ua
.endc
.end
