walk bench of the baofe channel: time walk from 10 to 100 fC, function, linearity and arming delay from 0 to 100 fC
.include fixture.spice
.save v(edge) i(vinj) v(shaper_out) v(out) v(xdut.avg) v(thr) v(xdut.arm) v(xdut.fire)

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

* each run ends 0.9 us after its hit, after out, arm and the pulse's tail have settled, because this bench
* also runs the 16 mismatch samples
foreach q 0 1.5 10 20 40 70 100
  let a = $q*1e-15/$cinj_f
  alterparam amp = $&a
  reset
  tran 0.5n 1u 0 0.5n
  wrdata walk_q{$q}.dat v(edge) i(vinj) v(shaper_out) v(out) v(xdut.avg) v(thr) v(xdut.arm) v(xdut.fire)
end
.endc
.end
