start-up bench of the baofe channel: supply ramp from zero, quiet from 50 us, a 10 fC hit at 100 us
.include fixture.spice
.save v(edge) i(vinj) v(shaper_out) v(out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* injection capacitance as simulated, so that the step gives its nominal charge
alterparam amp = 0.1
reset
tran 0.5n 400n 0 0.5n
meas tran cal_q integ i(vinj) from=0 to=400n
let cinj = cal_q/0.1
set cinj_f = $&cinj

* no operating point: every node starts at zero with the supply
let a = 10e-15/$cinj_f
alterparam amp = $&a
alterparam ramp = 1
alterparam tedge = 100u
reset
tran 1n 102u 0 5n uic
wrdata startup.dat v(edge) i(vinj) v(shaper_out) v(out)
.endc
.end
