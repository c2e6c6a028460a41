noise of the baofe channel model
.control
pre_osdi @osdi@
.endc
.include @card@
n1 in shaper_out baofe
iin in 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(shaper_out) iin dec 20 10 10g
setplot noise1
wrdata @output@ onoise_spectrum
.endc
.end
