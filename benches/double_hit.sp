double-hit bench of the baofe channel: two 50 fC hits 50 to 300 ns apart
.include fixture.spice
.save v(edge) v(edge2) i(vinj) v(shaper_out) v(out) v(xdut.arm) v(xdut.fire)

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

let a = 50e-15/$cinj_f
set a_f = $&a

* each run stops 1 us after its second hit, long enough to catch a late pulse such as the hump that
* a 1 pC hit gave about 0.7 us on. the post reads the same stop time.
foreach sep 50 75 100 125 150 175 200 225 250 275 300
  let t2 = 100e-9 + $sep*1e-9
  let stop = t2 + 1e-6
  alterparam amp = $a_f
  alterparam amp2 = $a_f
  alterparam tedge2 = $&t2
  set stop_f = $&stop
  reset
  tran 0.5n $stop_f 0 0.5n
  wrdata double_hit_s{$sep}.dat v(edge) v(edge2) i(vinj) v(shaper_out) v(out) v(xdut.arm) v(xdut.fire)
end
.endc
.end
