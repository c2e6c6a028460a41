overload bench of the baofe channel: a 10 fC hit 5 us after a 1 pC hit
.include fixture.spice
.save v(edge) v(edge2) i(vinj) v(shaper_out) v(out)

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

let a = 1000e-15/$cinj_f
let a2 = 10e-15/$cinj_f
alterparam amp = $&a
alterparam amp2 = $&a2
alterparam tedge2 = 5.1u
reset
tran 0.5n 7.1u 0 0.5n
wrdata overload.dat v(edge) v(edge2) i(vinj) v(shaper_out) v(out)
.endc
.end
