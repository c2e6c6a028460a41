polarity bench of the baofe channel: a positive 100 fC hit must not fire
.include fixture.spice
.save v(edge) i(vinj) v(shaper_out) v(out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* injection capacitance as simulated, so that each step gives its nominal charge
alterparam amp = 0.1
reset
tran 0.5n 400n 0 0.5n
meas tran cal_q integ i(vinj) from=0 to=400n
let cinj = cal_q/0.1
set cinj_f = $&cinj

let a = -100e-15/$cinj_f
alterparam amp = $&a
reset
tran 0.5n 2u 0 0.5n
wrdata polarity.dat v(edge) i(vinj) v(shaper_out) v(out)
.endc
.end
