# Channel and bench notes

These notes record the failures met while wiring the channel and writing its benches, and what was changed.

## A parameter from a vector needs spaces

`alterparam amp=$&a` is read as an empty value and the run goes on with the old amplitude. `alterparam amp = $&a`, with spaces around the sign, takes the vector's value.

## Vectors do not outlive their plot

The injection capacitance measured in the calibration transient is a vector of that plot, and the next `tran` opens a new plot without it, so every later amplitude came out invalid. The value is copied into a shell variable (`set cinj_f = $&cinj`) before the charges run.

## A save list starves the noise analysis

With a `.save` line in the deck, `noise` reported that no data was saved and stopped. The noise bench sets its save list in the control block after the noise analysis.

## Sign of the source current

ngspice counts a source's current into its positive node, so the integral of i(vinj) is positive for the negative charge that the step injects. The first measurement negated it and printed every charge as negative. The measurement tests hold the sign with a case of positive charge, which must give a negative gain.

## A figure name with a dot is not read

The count of out pulses at 1.5 fC was printed as `pulses_q1.5` and signoff skipped it. Figure names now write the decimal point as p (`pulses_q1p5`), while the waveform files keep the plain number.

## The discriminator loads the shaper

The comparators' inputs, the capacitive attenuator, the delay line and the slow average load shaper_out with about 1.5 pF at 1 to 5 MHz and 0.9 pF at 100 MHz, besides the 0.5 pF pad, in a scratch AC run of the two cells at tt on the schematic, not kept. The shaper's output stage runs at 100 uA to drive it.

## The start-up hit never arrived

The start-up bench moves the hit to 100 us, while the fixture's second step stayed at its 5.1 us default. The injection source's time points then ran backwards, ngspice warned, and no charge arrived at 100 us, so the row failed at every corner with a working channel. The second step now defaults to 1 s, past every run, and the overload bench sets its 5.1 us itself.

## Fault patches follow the cells

The threshold pair of the arming comparator was rebuilt, and the planted fault that swaps its gates no longer applied (patch exited with 1, which signoff reports as an error rather than a catch). The patch was made again against the new cell.

## Run time with the core extracted

The extracted core carries every finger of M1, so one 2 us charge at ss_1v62_m20C takes 21.3 s of analysis time against 12.7 s with the schematic core (runs/charge_time.sp, `make records`). The whole signoff run of the channel took about 25 minutes on 8 cores, most of it in the 16 mismatch samples of the pulse, channel and walk benches.

## Copies by m are not the same in .noise

Folding the eight pfet capacitors of the vcr filter and the four of the CSA load's gate filter into single instances with m = 8 and m = 4 raised the channel's ENC at tt_1v80_27C from 1359 e to 1394 e and left ss_1v62_85C at 1536 e (`signoff sim signoff/baofe.toml noise`, extracted core), although the capacitance is the same. The filter capacitors therefore stay separate instances, like matched devices.
