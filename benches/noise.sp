noise bench of the baofe channel: equivalent noise charge on the 20 pf strip
.include fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* klu breaks .noise, so the default sparse solver stays
noise v(shaper_out) vinj dec 20 10 10g
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum

save v(edge) i(vinj) v(shaper_out) v(out)
alterparam amp = 0.1
reset
tran 0.5n 400n 0 0.5n
meas tran cal_q integ i(vinj) from=0 to=400n
let cinj = cal_q/0.1
set cinj_f = $&cinj

let a = 1e-15/$cinj_f
alterparam amp = $&a
reset
tran 0.5n 2u 0 0.5n
wrdata noise_q1.dat v(edge) i(vinj) v(shaper_out) v(out)
.endc
.end
