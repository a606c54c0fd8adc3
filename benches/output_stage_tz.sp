* output_stage_tz: the output stage alone on the code-16 rail, transimpedance at 1 MHz into 2 pF
.include $ROOT/spice/rails.spice

vvdd vdd 0 {gm_rail_16}

* section 3's output current: one side's current enters inp and leaves inn
iin inn inp dc 0 ac 1
xdut inp inn outp outn vdd 0 output_stage
cloadp outp 0 2p
cloadn outn 0 2p
.option method=gear reltol=1e-4

.control
ac lin 1 1meg 1meg
let tz = mag(v(outp) - v(outn)) / 1e3
echo tz_kohm = $&tz
.endc
.end
