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

Folding the eight pfet capacitors of the vcr filter and the four of the CSA load's gate filter into single instances with m = 8 and m = 4 raised the channel's ENC at tt_1v80_27C from 1359 e to 1394 e and left ss_1v62_85C at 1536 e (`signoff sim signoff/baofe.toml noise`, extracted core), although the capacitance is the same. The filter capacitors therefore stay separate instances, like matched devices. The next section gives the cause, which was the noise analysis and not the capacitors.

## The noise analysis had two solutions

ENC moved by about 3 % with changes that do not touch the signal path: a 1 MOhm resistor and 1 fF capacitor on a node of their own, an instance folded into m copies, a few hundredths of a square micron of junction area in the arming cell, or the solver's pivot threshold. At ss_1v62_85C the as-built channel printed 1536 or 1588 e, and the merged revision 1328 or 1361 e in runs/noise_shares.sp, with the same gain and the same operating point to 1e-9 V (`print all` after `op` under both pivot settings, scratch decks not kept).

The cause is Mf. It carries no current at rest, so the CSA's DC loop holds it at exactly zero Vds, and the residue is a few 1e-11 V of either sign. BSIM4 takes a device with negative Vds with its source and drain exchanged, and its gate transcapacitances at zero Vds are not symmetric (cgs 28 fF and cgd -86 fF for Mf at ss_1v62_85C), so the stamp that .ac and .noise see depends on the sign of that residue. With a 20 uV source in series with Mf's drain, the CSA's transfer at 1.26 MHz read 0.722 V/V at the default pivot threshold and with KLU, and 0.794 V/V with pivrel = 0.9, whose operating point left Mf's residue of the other sign (schematic core, ss_1v62_85C, scratch decks not kept). A transient with a 1 mV sine at 1.26 MHz gives 0.757 V/V, between the two, because Mf's Vds swings through zero on every cycle.

The bench fixture now draws 100 pA of strip leakage, which every GEM strip has. Mf then carries a definite current and rests 0.1 mV off zero, the small-signal stamp has one orientation, and the noise bench gives one figure with and without the extra node (1338.2 e at ss_1v62_85C before the last trim of the time constants, `signoff sim` of the noise bench and of a scratch copy with the extra node, extracted core), as runs/noise_shares.sp did with 1 nA under both pivot thresholds and with and without the extra node. With 1 nA the CSA's transfer at 1.26 MHz is 0.68811 V/V from .ac and 0.68807 V/V from the transient sine (extracted core, ss_1v62_85C). ENC does not depend on the value below 1 nA: 1328 e for 10 pA and 100 pA, 1326 e for 1 nA and 1316 e for 10 nA in runs/noise_shares.sp at ss_1v62_85C. The lower of the two old solutions is therefore the consistent one, and the as-built channel's 1536 e at ss_1v62_85C stands.

The CFD's latch also rests exactly balanced at the operating point, because both of its coupled inputs sit at vref, and it resolves to either state in the first nanoseconds of a transient. That does not change the noise figure once the leakage fixes Mf, and the latch's state at arm is set by the attenuated lobe, so the latch was left as it is.

## The average's switch stepped shaper_out

The slow average's switch sat directly on shaper_out, and its channel charge put a step of about 0.5 mV on shaper_out when arm rose, near the top of a 10 fC pulse at ff_1v98_m20C (scratch deck of a 10 fC hit with shaper_out and arm saved, extracted core). Where arm rose just before the peak, the pulse bench read the 10 fC peaking from one side of the step or the other (39.64 or 41.14 ns). The switch now sits behind the first 360 um segment of the average's resistor, and the step is gone from shaper_out.
