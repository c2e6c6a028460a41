cpu time of one 2 us charge of the channel
.include ../benches/fixture.spice
.save v(edge) i(vinj) v(shaper_out) v(out)

.control
set num_threads=1
alterparam amp = 0.1
reset
tran 0.5n 2u 0 0.5n
rusage time
rusage totiter
.endc
.end
