# Shaper design notes

The shaper is a CR stage, two pole sections and an output stage. The CR stage takes two copies of Cf and Mf (Cpz and Mpz) from the charge amplifier into the virtual ground of a two-stage amplifier held at vcr, with R1 and C1 in feedback. The first pole is a poly resistor into a thick-oxide native nfet capacitor. A two-stage follower drives the second pole, and a second follower drives the input resistor and capacitor of the output stage. The output stage is an inverting amplifier with a gain of Cin/Cf, coupled through Cin, so its output rests at vref (about 0.5 V) at every corner. A weak-inversion nfet, biased by a replica at about 10 nA, closes its DC loop with a time constant of several microseconds.

## Failures met in the first cut

Every figure is from the schematic. Those of this section come from scratch decks of the block and of the channel, which were not kept in the repository, except where a row or bench is named.

**Gain after the last pole.** The first version put a gain of 7.4 in a difference amplifier after the third pole. Its loop crossed unity at 8.6 MHz, which added a 19 ns pole, cut the peak by a factor of about 4 and stretched the peaking to 63 ns. The resistor noise of its reference side reached the output with a gain of 8.4, and the shaper alone gave about 3400 e. The gain now sits mostly in the CR stage (C1 = 0.25 pF, so about 0.30 V at 100 fC after the amplifier's slow rise), and the output stage needs a gain near 3. Its loop crosses unity at 72 MHz at tt in the shaper_loop bench.

**Pole capacitors at the CR level.** The CR stage rests at vcr, 0.72 V at ss_1v62_m20C, and falls with signal. An nfet_01v8 capacitor there is below inversion, and a pfet_01v8_lvt capacitor returned to vdd varies by 15 % over 0.35 to 0.72 V at that corner. A thick-oxide native nfet (nfet_03v3_nvt, gate at the node) is inverted at every corner from 0.35 V up, so the poles stay at the CR level with no divider. Over a 0.3 V fall from the rest level its capacitance varies by 2.5 % at ss_1v62_m20C and 0.6 % at ff_1v98_m20C (bench pole_cv, row pole_cap_flatness of the signoff run).

**Five-transistor followers on a resistive load.** The first followers were single-stage amplifiers. Loaded by the next pole resistor, their gain fell to about 0.7 above a few MHz and they crossed unity at 6 to 12 MHz. They are now two-stage amplifiers with Miller compensation.

**Passive ladder in place of the followers.** Replacing both followers by a passive RC ladder saved their noise, but the output stage's 4 pF input loaded the ladder. The peak fell to 2.1 mV/fC and 10 fC no longer armed the discriminator. The followers were restored.

**Bias noise below the shaper band.** The output stage is coupled through Cin, but its reference and the tails are DC paths. Flicker and channel noise of the bias mirrors (the reference diode in bias and this block's sink) reached the output between 30 kHz and 1 MHz, about a fifth of the output noise in a scratch `.noise` run of that state of the channel (9 % after the fix, in the noise_shares run of the design notes). The gate line of every pfet mirror here is now filtered to about 50 kHz.

**Slow charge amplifier.** The charge amplifier rises in about 20 ns (10 to 90 %) with a long tail, against the 2.5 ns that the plan budgeted. The shaper's time constants were cut from 16.5 ns to 5.5 ns to bring the peaking into the window, which costs noise.

## Open items of this cut

The CR amplifier's loop has 34 degrees of phase margin at tt (at 18.5 MHz), below the 60 degree row. More second-stage current and more Miller capacitance moved it by a few degrees only. The cause is the feedback factor. This is a hand estimate from the sizes, not a separate simulation. R1 works against about 1.55 pF at the virtual ground (two Cpz and the amplifier's gate, 1.8 pF with C1), so the factor falls from 1 to 0.14 between 4 MHz and the R1 C1 zero at 29 MHz, and the loop crosses unity on a slope of 40 dB a decade. The zero sits at 1/(2 pi R1 C1), which the shaping fixes, so the loop needs either a CR time constant well above the crossing's period or an amplifier several times faster.

Two variants were simulated at tt_1v80_27C with the channel's pulse, noise and shaper_loop benches (`signoff sim` on a modified shaper.spice that was not kept) and then set aside, because each traded one row for another.

| Variant | Gain | INL | Peaking | ENC | Least margin |
|---|---|---|---|---|---|
| this cut (signoff run): C1 0.25 pF, R1 22 kOhm, poles 5.5 ns | 4.76 mV/fC | 0.25 % | 54.7 to 56.8 ns | 1920 e | 33.8 deg (CR loop) |
| R1 44 kOhm (11 ns), poles 4 ns | 8.88 mV/fC | 0.71 % | 57.0 to 63.8 ns | 1565 e | 37.4 deg (first follower), CR loop 42.0 deg |
| C1 0.4 pF, R1 27.5 kOhm (11 ns), poles 4 ns, Cf 1.45 pF | 5.20 mV/fC | 0.73 % | 54.5 to 55.4 ns | 1837 e | 37.4 deg (first follower), CR loop 46.4 deg |

The longer CR time constant helps both the noise and the CR loop, as expected, but the shorter poles load the followers harder and the 100 fC pulse compresses. The shaper's amplifiers and the CSA's load dominate the noise after M1 (see the noise table in the design notes).
