noise of the channel at shaper_out, integrated device by device
.include ../benches/fixture.spice
.control
set num_threads=1
noise v(shaper_out) vinj dec 10 10 10g 1
setplot noise2
print all > noise_totals.txt
.endc
.end
