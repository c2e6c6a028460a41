# Discriminator and arming design notes

The constant-fraction discriminator (cfd) fires where the delayed pulse crosses half of the direct one, and the arming comparator (arming) lets that decision through only while shaper_out stands more than thr above the slow baseline average. The average lives in cfd and is frozen while arm is high. Arming holds arm low when it has been armed for longer than any real pulse, which is what brings the channel out of power-up and out of a baseline step.

## Ports

| Cell | Port | Direction | Use |
|---|---|---|---|
| cfd | shaper_out | input | shaper pulse, resting at 0.45 to 0.6 V |
| cfd | avg | output | slow baseline average (1.3 MOhm, 3.9 pF) |
| cfd | arm | input | freezes the average and releases fire while high |
| cfd | fire | output | CFD decision gated by arm |
| cfd | ib | input | 10 uA sink from bias |
| arming | shaper_out, avg | input | signal pair |
| arming | thr | input | threshold above vss, 15 mV at the bench, through 10 kOhm |
| arming | fire | input | from cfd |
| arming | arm | output | armed and not stuck |
| arming | out | output | arm and fire, drives 20 fF |
| arming | ib | input | 10 uA sink from bias |

Both cells keep the ports of the first cut, in the same order, and both have vdd and vss last.

## Discriminator

shaper_out feeds a three-section RC delay of about 22 ns and, on the other side, a capacitive divider of one half. Both are coupled by MIM capacitors onto an nfet_01v8 pair that rests at a local 1 V reference (vref) through 111 kOhm, so the pair sees no part of the baseline and its headroom does not depend on it. The coupled gates settle with about 0.3 us. Three resistor-loaded stages (tails of 12.5, 7.5 and 7.5 uA, gains near 10, 4 and 4) drive a diode and cross-coupled latch on 5 uA, whose output is gated by arm. The latch runs freely while arm is low, and the lobe before the crossing sets it unfired before arm rises, so fire rises once, at the crossing.

The average is four 334 kOhm poly segments into four MIM capacitors. An nfet switch at its input is opened by arm, so the part of a pulse above the arming threshold never reaches the average. A normal 100 fC pulse moves it by about 1 mV (the parts below the threshold). A 1 pC pulse held at the rail for 1 us lifts it by about 5 mV in the 30 ns before arm rises, and 5 us later it is 0.9 to 1.7 mV high.

## Arming

Arming is a differential-difference comparator. An lvt pfet pair (250 um2 each) compares shaper_out with avg, and a standard pfet pair (150 um2 each) compares thr with vss, each on 8 uA, into two shared 44 kOhm loads that drop about 0.35 V. The loads are kept that low so that the threshold pair, whose sources sit near 1 V, stays saturated at 1.62 V. A second pfet stage on 6 uA with an nfet mirror load, and an nfet output stage at the mirror's current density, give rail-to-rail levels. A 0.2 uA current is switched into one load while armed, which sets about 4 mV of hysteresis at the input.

The stuck timer charges 0.39 pF from a 100 nA mirror while the comparator is armed and is reset as soon as it drops. After 2.3 to 3.2 us it holds arm low. The average then tracks shaper_out with arm low, until the comparator drops at the falling trip point and the timer is reset. After a supply ramp the comparator is armed because the average starts at zero, so arm is high for a few microseconds during the ramp and is then held low while the average charges, for about 25 us. A 1 pC pulse keeps arm high for about 1.3 us, well inside the timer.

## Current

| Cell | tt_1v80_27C |
|---|---|
| cfd | 50.7 uA |
| arming | 34.4 uA |
| both | 85.1 uA |

Each figure includes the block's 10 uA ib diode. They come from the schematic, from an idle transient of a scratch deck that was not kept (bias block real, shaper_out from an ideal source).

## Figures at the corners

Unless a run is named, the figures below come from scratch decks that were not kept: the real bias, cfd and arming cells, with shaper_out driven by an ideal CR-RC^3 pulse (time constant 16.3 ns, 5 mV/fC, clipped 0.2 V below vdd and at 0.05 V, resting at 0.5 V) through 1 kOhm into 0.5 pF and 40 fF. Pulses start at 200 ns, and delays are from the pulse start to out's 50 % point. All are schematic.

| Figure | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C |
|---|---|---|---|---|
| delay at 10 / 20 / 40 / 70 / 100 fC (ns) | 56.38 / 56.00 / 55.63 / 55.42 / 55.23 | 63.40 / 62.90 / 62.53 / 62.29 / 62.11 | 61.31 / 60.96 / 60.69 / 60.39 / 60.24 | 49.50 / 49.20 / 48.81 / 48.60 / 48.46 |
| walk, 10 to 100 fC | 1.15 ns | 1.29 ns | 1.06 ns | 1.03 ns |
| arm ahead of fire at 10 fC | 13.1 ns | 16.8 ns | 14.9 ns | 9.3 ns |
| out pulses at 0 / 1.5 / 10 / 100 fC | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 |
| out pulses at -100 fC (negative-going pulse) | 0 | 0 | 0 | 0 |
| start-up: out edges after 50 us, hit at 100 us | 0, fires once | 0, fires once | 0, fires once | 0, fires once |
| overload: 10 fC 5 us after 1 pC, delay change | +0.5 ns, once | +0.4 ns, once | -0.1 ns, once | +0.3 ns, once |
| trip point rising / falling at 15 mV thr | 15.0 / 11.1 mV | 14.2 / 10.1 mV | 15.8 / 12.0 mV | 15.5 / 11.8 mV |
| stuck timeout | 2.7 us | 3.2 us | 3.1 us | 2.3 us |

The trip points and the stuck timeout come from `runs/arming_trip.sp` (see Records). With the pulse's time constant at 14 ns (42 ns peaking) at ff_1v98_m20C, walk is 0.99 ns and arm leads fire by 10.0 ns at 10 fC. The start-up deck ramps vdd and the baseline from zero over 5 us with no operating point (`uic`), and a second version that holds shaper_out at its rail until 16 us also leaves out quiet from 50 us and fires once at 100 us (tt_1v80_27C, ss_1v62_85C). The overload deck holds the 1 pC pulse at the rail for 1 us. Its delay change is against the 10 fC delay of the same corner, and the start-up hits were simulated with 10 ns steps, so their delays are not given.

Over 16 mismatch samples at tt_1v80_27C, in the same scratch deck, every sample gives exactly one pulse at 10 to 100 fC and none at 0, 1.5 and -100 fC. Walk spans 0.25 to 3.35 ns (four samples above 2 ns) and arm leads fire by 8.9 to 17.9 ns at 10 fC.

## Records

The arming trip points come from `runs/arming_trip.sp`, run with

    signoff sim runs/runs.toml arming_trip --schematic --samples 16 --corner tt_1v80_27C

It ramps shaper_out at 2 mV/us against a fixed 0.5 V average for the rising trip, and down from 25 mV at 8 mV/us for the falling trip, so that the stuck timer does not end the test first. The falling figure therefore reads a few tenths of a millivolt low (an estimate from the comparator's delay, not a run). Over 16 samples the rising trip spans 12.2 to 16.8 mV (sigma 1.13 mV), the falling trip 8.4 to 12.7 mV (sigma 1.11 mV) and the hysteresis 3.7 to 4.1 mV. The same deck prints Vds minus Vdsat of the threshold pair at rest:

| Corner | thr device | vss device |
|---|---|---|
| tt, 1.8 V, 27 C | 0.66 V | 0.61 V |
| ss, 1.62 V, -20 C, res high | 0.74 V | 0.68 V |
| ff, 1.62 V, 85 C, res high | 0.47 V | 0.42 V |
| ss, 1.62 V, 85 C, res high | 0.51 V | 0.46 V |

The ff, 1.62 V, 85 C crossing was run from a scratch configuration with a corner of its own.

The offset record is `runs/cfd_offset.sp` on the whole channel, run with

    signoff sim runs/runs.toml cfd_offset --schematic --corner tt_1v80_27C

It shifts the threshold of the delayed-side input device by 3 mV of each sign, which is exactly a source in series with its gate, so the cell's netlist is simulated as it is. Note that `--schematic` is needed to reach the device by name. With the channel as it stood on this run (the shaper was being rebuilt at the time):

| Offset in series with gate_d | Delay at 10 / 20 / 40 / 70 / 100 fC (ns) | Walk | Pulses at 1.5 / 10 to 100 fC |
|---|---|---|---|
| -3 mV | 69.52 / 66.52 / 65.00 / 64.12 / 64.02 | 5.51 ns | 0 / 1 each |
| +3 mV | 57.02 / 60.52 / 62.00 / 62.53 / 63.01 | 5.99 ns | 0 / 1 each |

At the gates, 1 mV of offset is therefore worth about 2 ns at 10 fC, not the 1 ns of the plan. On the final channel (shaper of this revision, schematic core) the same command gives 4.50 ns of walk for either sign, 66.0 / 61.5 ns at 10 / 100 fC for +3 mV and 56.0 / 60.5 ns for -3 mV, so about 1.5 ns per mV. The same channel gave 0.52 ns of walk and 11.2 ns of arm lead at tt in the walk bench.

## Design failures

### An lvt pfet input pair cannot meet the CFD offset budget

The kit's threshold slope for pfet_01v8_lvt is 13.9 mV um a device, against 3.36 mV um for nfet_01v8. A pair sigma of 0.5 mV would need over 1500 um2 an lvt device, which is several picofarads on the delay line. The comparator inputs are therefore ac coupled onto the nfet pair described above (120 um2 each, pair sigma 0.43 mV), and the attenuation is set by the capacitive divider. This was found while sizing the first cut, from scratch decks that were not kept.

### Gate capacitance of the input pair moved the crossing

With 2 pF coupling on the delayed side and 0.8 pF of MIM on the attenuated side, the crossing at the gates moved 1.5 ns between 10 and 100 fC, because the pair's gate and Miller charge is nonlinear. The two gates now see the same total capacitance (1.5 pF coupling on the delayed side, 0.75 pF plus 0.75 pF on the attenuated side). First cut, scratch decks not kept.

### Holding the latch at arm kicked the inputs

Switching the latch tail off while arm was low moved the crossing at the gates by up to 3 ns, because the step at release reached the coupled gates backwards through the stages. The hold acts on the latch output instead. First cut, scratch decks not kept.

### The slow average was pulled by pulses and by power-up

In the first cut the average followed every pulse. The review of the first cut found it 27 mV high 5 us after a 1 pC pulse, and out toggling for about 20 us after power-up because the average started at 0 V. An average frozen while arm is high would never charge after power-up, because the comparator is armed from the start. The switch opened by arm fixes the pulses, and the stuck timer fixes the deadlock by holding arm low until the average has come within the falling trip point.

### A 1 pC pulse shifted the coupled CFD gates

With 334 kOhm coupling resistors (about 0.8 us with the pair's gate capacitance) a 10 fC hit 5 us after a 1 pC pulse fired 6.1 ns late at tt. The shared vref was dragged from 1.02 V to 0.86 V while the gates swung by up to 1 V, and the two gates, which see pulses of different size, recovered to different levels, still 3 mV apart at 5 us. The resistors are now 111 kOhm, and the hit is late by 0.5 ns or less. Scratch overload deck, tt_1v80_27C, schematic.

### The arming second stage could not reach the inverter's threshold

A pfet second stage with an nfet mirror load swings only up to its tail, about 0.8 V, so an inverter behind it stayed near its threshold. The hysteresis current then latched the comparator armed at rest, and the stuck timer held arm low for good. An nfet output stage at the mirror's current density now follows the second stage, so it trips where the pair balances. Scratch probe deck, tt_1v80_27C, schematic.

### Power of the first cut

The first cut drew 179 uA in the two cells against the 90 uA now allowed. Every tail was cut, and the CFD stages' loads raised to keep their gain. With the same sizes otherwise, walk rose from 1.2 to 2.2 ns at tt, because the first stage's output was loaded by a 10 um2 second-stage pair (7.4 ns lag) and stages 2 and 3 clipped at 100 fC. The second-stage pair became 2 um2, and the loads of stages 2 and 3 were cut to a gain near 4, which brought walk to 1.0 to 1.3 ns at the corners. Scratch function deck, schematic.

### Arming offset

With a 120 um2 lvt signal pair, a 24 um2 lvt second stage and a 2 um2 lvt mirror, the rising trip point spread from 9.0 to 20.0 mV over 16 samples (sigma 2.75 mV), so a 1.5 fC pulse (7.5 mV) could arm. The second stage and its mirror took about as much as the signal pair, behind a first stage gain of only 2.4. The signal pair is now 250 um2, the threshold pair 150 um2, the mirror a 9 um2 standard nfet and the second stage 40 um2, and the spread is sigma 1.13 mV (runs/arming_trip.sp). The larger devices made arm late (0.2 ns ahead of fire at 10 fC), so the first-stage tails were raised from 6 to 8 uA with loads cut to match, and the second stage from 4 to 6 uA. The CFD's latch tail went from 7.5 to 5 uA and its reference from 2 to 1 uA to pay for it.

### The arming threshold falls at the fast, hot, low-supply crossing

At ff, 1.62 V, 85 C the comparator arms at 6.6 mV rising for a 15 mV thr, so a 1.5 fC pulse fires out (`make crossings`). The 3 um by 3 um mirror of the second stage needs 0.67 V of gate there, which leaves the lvt pair 85 mV from source to drain and out of saturation, so the second stage loses its gain (its outputs 25 mV apart at rest, against 166 mV at tt) and its own balance sets the trip. Seven changes were tried; none is adopted, and the crossing stays listed.

| Change | Trip rising at the crossing | Why not adopted |
|---|---|---|
| lvt threshold pair of the signal pair's size | no trip | the pair sits 31 to 73 mV from triode at tt |
| the same with loads of 90 and 70 um | no trip | rising trip 4.1 to 15.5 mV over the corners |
| standard threshold pair of 200 and 400 um, in weak inversion | 7.9 and 8.4 mV | still fires at 1.5 fC |
| hysteresis current steered to vss while unarmed | 7.0 mV | still fires at 1.5 fC |
| mirror 12 um by 3 um, output stage 6 um by 3 um | 14.0 mV | arm 6.5 ns later at 10 fC, walk 7.0 ns at tt |
| mirror 6 um by 1.5 um, output stage 3 um by 1.5 um | 12.9 mV | ENC at ss_1v62_85C rose from 1536 to 1588 e in a full signoff run; only the arming cell's nodes moved, so the comparator's own noise reaches shaper_out once its second stage keeps its gain |
| mirror 3 um by 0.75 um, output stage 1.5 um by 0.75 um | 13.3 mV | ENC unchanged (1536 e), but the rising trip spreads over 16 samples with sigma 2.94 mV (11.3 to 21.9 mV), against 1.13 mV now |

The trip points come from runs/arming_trip.sp on scratch copies of the cell, walk and ENC from `signoff sim` on scratch configurations, all schematic except the ENC, which has csa_core extracted. A fix needs a second stage that keeps its headroom at the crossing without a short mirror, and a look at how the comparator's noise reaches shaper_out.

### The trip deck ran into the stuck timer

A 40 us triangle read a falling trip of 20 mV, above the rising one, because the stuck timer had dropped arm on the way up. The falling trip is now taken on a short ramp down from 25 mV. runs/arming_trip.sp, tt_1v80_27C, schematic.

### Poly resistor sheet value

res_high_po is near 325 Ohm a square in the kit models, not 1 kOhm, so the 5 us average takes 1.3 MOhm in four 360 um segments into 3.9 pF. The kit also gives res_high_po no mismatch, so resistor loads add nothing to the offsets above.
