noise of the channel at shaper_out, integrated device by device, and the gain of a 1 fC hit
.include ../benches/fixture.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(shaper_out) vinj dec 10 10 10g 1
setplot noise2
print all > noise_totals.txt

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
