leakage bench of the baofe channel: a 10 fC hit with and without 100 nA drawn steadily from the input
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

let a = 10e-15/$cinj_f
alterparam amp = $&a
reset
tran 0.5n 2u 0 0.5n
wrdata leakage_nominal.dat v(edge) i(vinj) v(shaper_out) v(out)

* the operating point carries the leakage, so the hit lands on the settled channel
alterparam ileak = 100n
reset
tran 0.5n 2u 0 0.5n
wrdata leakage_q10.dat v(edge) i(vinj) v(shaper_out) v(out)
.endc
.end
