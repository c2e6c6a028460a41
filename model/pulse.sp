model of the baofe channel driven by one injection current
.control
pre_osdi @osdi@
.endc
.include @card@
.include @injection@
n1 in shaper_out baofe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 2u 0 0.1n
wrdata @output@ v(shaper_out)
.endc
.end
