model bench of the baofe channel: block responses, noise and pulses of the transistors
.include @header@
.include @netlist@
.include @fixture@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* noise runs first, because a save list starves them
noise v(shaper_out) vinj dec 20 10 10g
setplot noise1
wrdata noise_c20.dat onoise_spectrum
alter cstrip 10p
noise v(shaper_out) vinj dec 20 10 10g
setplot noise3
wrdata noise_c10.dat onoise_spectrum

* transfers at both strips
save v(xdut.csa_out) v(shaper_out) i(vinj)
ac dec 20 100 1g
wrdata ac_c10.dat v(xdut.csa_out) v(shaper_out) i(vinj)
alter cstrip 20p
ac dec 20 100 1g
wrdata ac_c20.dat v(xdut.csa_out) v(shaper_out) i(vinj)

* injection capacitance as simulated, so that each step gives its nominal charge
save v(edge) i(vinj) v(xdut.csa_out) v(shaper_out)
alterparam amp = 0.1
reset
tran 0.5n 400n 0 0.5n
meas tran cal_q integ i(vinj) from=0 to=400n
let cinj = cal_q/0.1
set cinj_f = $&cinj

foreach q @charges@
  let a = $q*1e-15/$cinj_f
  alterparam amp = $&a
  reset
  tran 0.5n 2u 0 0.5n
  wrdata tran_q{$q}.dat v(edge) i(vinj) v(xdut.csa_out) v(shaper_out)
end
.endc
.end
