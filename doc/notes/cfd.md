# Discriminator and arming design notes

The constant-fraction discriminator (cfd) fires where the delayed pulse crosses half of the direct one, and the arming comparator (arming) lets that decision through only while shaper_out stands more than thr above the slow baseline average. out carries the first CFD decision of each arm period only. The average lives in cfd and is frozen while arm is high. Arming holds arm low when it has been armed for longer than any real pulse, which is what brings the channel out of power-up and out of a baseline step.

## Ports

| Cell | Port | Direction | Use |
|---|---|---|---|
| cfd | shaper_out | input | shaper pulse, resting at 0.45 to 0.6 V |
| cfd | avg | output | slow baseline average (1.3 MOhm, 3.9 pF) |
| cfd | arm | input | freezes the average and releases fire while high |
| cfd | fire | output | CFD decision, passed once the latch has been seen unfired while arm is high |
| cfd | ib | input | 10 uA sink from bias |
| arming | csa_out | input | overload flag's sense, near vdd only in overload |
| arming | shaper_out, avg | input | signal pair |
| arming | thr | input | threshold above vss, 15 mV at the bench, through 10 kOhm |
| arming | fire | input | from cfd |
| arming | arm | output | armed and not stuck |
| arming | out | output | fire while arm is high and the overload flag is clear, drives 20 fF |
| arming | ib | input | 10 uA sink from bias |

cfd keeps the ports of the first cut. arming gained csa_out as its first port for the overload flag. Both have vdd and vss last.

## Discriminator

shaper_out feeds a three-section RC delay of about 22 ns and, on the other side, a capacitive divider of one half. Both are coupled by MIM capacitors onto an nfet_01v8 pair that rests at a local 1 V reference (vref) through 111 kOhm, so the pair sees no part of the baseline and its headroom does not depend on it. The coupled gates settle with about 0.3 us. Three resistor-loaded stages (tails of 12.5, 7.5 and 7.5 uA, gains near 10, 4 and 4) drive a diode and cross-coupled latch on 5 uA, whose output is gated by arm. The latch runs freely while arm is low and may rest in either state. Its decision reaches fire only after it has been seen unfired while arm is high (the ready node, cleared by a low arm), because arm can rise before the lobe ahead of the crossing sets it unfired. fire therefore rises once, at the crossing.

The average is four 334 kOhm poly segments into four MIM capacitors. An nfet switch at its input is opened by arm, so the part of a pulse above the arming threshold never reaches the average. A normal 100 fC pulse moves it by about 1 mV (the parts below the threshold). A 1 pC pulse held at the rail for 1 us lifts it by about 5 mV in the 30 ns before arm rises, and 5 us later it is 0.9 to 1.7 mV high.

## Arming

Arming is a differential-difference comparator. An lvt pfet pair (200 um by 1.25 um each, four fingers) compares shaper_out with avg, and a standard pfet pair (240 um by 2.5 um each, four fingers) compares thr with vss, each on 20 uA, into two shared 20 kOhm loads that drop about 0.4 V at tt. A second lvt pfet stage (30 um by 1.2 um a device, body at vdd) on 15 uA with a 6 um by 3 um nfet mirror load drives a small nfet output stage (0.8 um by 0.5 um against a 2 uA pull-up), which gives rail-to-rail levels. A 0.57 uA current is switched into one load while armed, which sets 3.4 to 4.1 mV of hysteresis at the input.

The first stage's gain is 3.1 at tt (2.8 to 3.3 at the corners) and its time constant at rest 5.1 ns (4.0 to 6.3 ns), from an AC run of a scratch deck with the bias block real and both inputs at 0.481 V (schematic, not kept). The second stage's gates are most of the capacitance on sum_p and sum_n, so the signal pair is wide for its gm and the second stage is as small as the trip spread allows. The load drop is bounded from both sides at ff, 1.62 V, 85 C. The second pair's sources sit one lvt Vsg above the loads while its mirror needs 0.68 V of gate, and at the peak of 100 fC xin_avg carries the whole signal tail while its drain rises by half of the drop. The body of the second pair at vdd lifts its sources by about 0.12 V, so at that crossing the pair keeps 0.2 V from source to drain and its outputs rest 105 mV apart (314 mV at tt). xcs trips once cmp_y has fallen 21 mV below cmp_x there, so the output stage follows the first stage's balance and not its own.

The stuck timer charges 0.39 pF from a 100 nA mirror while the comparator is armed and is reset as soon as it drops. After 2.0 to 3.2 us it holds arm low. The average then tracks shaper_out with arm low, until the comparator drops at the falling trip point and the timer is reset. After a supply ramp the comparator is armed because the average starts at zero, so arm is high for a few microseconds during the ramp and is then held low while the average charges, for about 25 us. A 1 pC pulse keeps arm high for about 1.3 us, well inside the timer.

out is the NAND of fire and enable, where enable is arm and not block, so the CFD passes each crossing made while arm is high. A hit of 0.5 pC or more drives csa_out to within 0.1 V of its rail, and while it sits there the shaper rises in a slow hump that the CFD crosses a second time, 0.6 to 0.75 us after a 1 pC hit. The overload flag removes that crossing. An lvt pfet diode on 1.2 uA has its source 0.12 V below vdd through 100 kOhm, and a copy of it with its source on csa_out and its gate on the diode's gate conducts once csa_out reaches that level. ovl_det then rises with csa_out 0.18 to 0.20 V below vdd at the four corners and at ff, 1.62 V, 85 C (a DC sweep of csa_out on the cell, schematic), while a 100 fC hit leaves csa_out 0.3 V or more below the trip at the four corners. As long as ovl_det is high, a 0.29 pF timer charges from about 1 uA, and otherwise it discharges at about half that, so block rises 110 to 190 ns after csa_out reaches the rail and falls 0.47 to 0.66 us after it leaves. By then the first pulse of the hit has risen, and block only ends it early. fire drives the NAND directly, and enable settles long before fire rises, so out's rising edge keeps the timing of the ungated cell.

## Current

| Cell | tt_1v80_27C |
|---|---|
| cfd | 50.9 uA |
| arming | 68.5 uA |
| both | 119.4 uA |

Each figure includes the block's 10 uA ib diode and comes from runs/block_current.sp in `make records` (csa_core extracted), which puts each block on its own supply node. The arming cell drew 34.8 uA before the faster first stage, which added about 31 uA, and the overload flag, which adds about 2.5 uA. The power row reads 2.409 mW at tt in the signoff run, against 2.349 mW before.

## Figures at the corners

All from the signoff run of the design notes (walk, channel, overload, leakage, polarity, startup and double_hit benches), csa_core extracted. Delays are from the injection edge to out's rising edge.

| Figure | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C |
|---|---|---|---|---|
| delay at 10 / 20 / 40 / 70 / 100 fC (ns) | 63.39 / 62.91 / 62.41 / 62.39 / 62.40 | 76.02 / 75.53 / 75.03 / 75.03 / 75.03 | 69.02 / 68.53 / 68.03 / 68.03 / 68.03 | 52.99 / 52.55 / 52.16 / 51.98 / 51.99 |
| walk, 10 to 100 fC | 0.99 ns | 0.99 ns | 0.99 ns | 1.01 ns |
| arming delay at 10 fC | 10.4 ns | 12.2 ns | 12.0 ns | 9.0 ns |
| arm ahead of out at 10 fC | 27.0 ns | 32.0 ns | 30.1 ns | 22.1 ns |
| out pulses at 0 / 1.5 / 10 / 100 fC | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 |
| out pulses for a positive 100 fC hit | 0 | 0 | 0 | 0 |
| out pulses for a 1 pC hit / for 10 fC 5 us later | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| delay of that 10 fC hit | 63.39 ns | 76.03 ns | 69.02 ns | 53.03 ns |
| 10 fC with 100 nA of leakage: pulses, peak change | 1, -0.20 % | 1, +1.99 % | 1, +2.23 % | 1, -1.57 % |
| start-up: out edges from 50 to 100 us, hit at 100 us | 0, fires once | 0, fires once | 0, fires once | 0, fires once |
| two 50 fC hits: least separation that fires twice | 100 ns | 100 ns | 100 ns | 75 ns |

At the seven crossings of `make crossings` (runs/crossings.toml, extracted core) the channel gives no pulse at 0 and 1.5 fC and exactly one at 10 and 100 fC. Over the 16 mismatch samples of the walk bench at tt_1v80_27C in the same signoff run, walk spans 0.07 to 2.49 ns, arm leads out by 23.8 to 28.4 ns at 10 fC, the arming delay spans 10.0 to 12.0 ns, INL 0.12 to 0.33 %, and every sample gives exactly one pulse at each charge from 10 to 100 fC and none at 0 and 1.5 fC. The cell before the faster first stage led by 6.45 to 10.71 ns over the same samples.

The hump of a 1 pC hit falls inside block at every corner, as the table shows (times after the hit, from a scratch probe of 0.1, 0.5, 1 and 3 pC hits with the flag nodes saved, extracted core, not kept, run on the cell before the faster first stage and the CFD's ready hold, which move out's edge by about 1.4 ns and leave the flag as it was). The hump's crossing ends within 15 ns of csa_out leaving the rail, and block holds for 0.47 to 0.66 us more. A 0.5 pC hit and a 3 pC hit also give exactly one out pulse at the four corners, and 0.1 pC never sets the flag.

| 1 pC hit | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C |
|---|---|---|---|---|
| first out pulse rises, ends (ns) | 62, 169 | 74, 214 | 69, 216 | 52, 135 |
| ovl_det rises (ns) | 26 | 26 | 29 | 25 |
| block rises (ns) | 169 | 213 | 215 | 135 |
| hump's fire rises, falls (ns) | 688, 1555 | 754, 1656 | 673, 1208 | 601, 1473 |
| ovl_det falls (ns) | 1566 | 1657 | 1214 | 1487 |
| block falls (ns) | 2125 | 2304 | 1878 | 1958 |

## Records

The arming trip points come from `runs/arming_trip.sp`, run with

    signoff sim runs/runs.toml arming_trip --schematic --samples 16 --corner tt_1v80_27C

It ramps shaper_out at 2 mV/us against a fixed 0.5 V average for the rising trip, and down from 20 mV at 10 mV/us for the falling trip, so that the stuck timer does not end the test first. The falling figure therefore reads a few tenths of a millivolt low (an estimate from the comparator's delay, not a run). Over 16 samples the rising trip spans 12.9 to 16.9 mV (sigma 1.24 mV), the falling trip 9.1 to 13.0 mV (sigma 1.22 mV) and the hysteresis 3.7 to 4.0 mV. The earlier cell gives 13.5 to 17.2 mV (sigma 1.13 mV) with the same command today, not the 1.32 mV recorded for it.

| Corner | Rising / falling trip | Stuck timeout | thr device | vss device |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 15.0 / 11.2 mV | 2.7 us | 0.62 V | 0.57 V |
| ss, 1.62 V, 85 C, res high | 14.0 / 10.0 mV | 3.2 us | 0.45 V | 0.40 V |
| ss, 1.62 V, -20 C, res high | 15.8 / 12.4 mV | 3.0 us | 0.67 V | 0.61 V |
| ff, 1.98 V, -20 C, res low | 16.1 / 12.5 mV | 2.3 us | 0.76 V | 0.70 V |
| ff, 1.62 V, 85 C, res low | 14.6 / 10.5 mV | 2.0 us | 0.54 V | 0.50 V |

The last two columns are Vds minus Vdsat of the threshold pair at rest. The ff, 1.62 V, 85 C line is `--corner ff_1v98_m20C --at vdd=1.62 --at temp=85`. With res high at that crossing (a scratch configuration with a corner of its own) the trips are 14.3 / 10.1 mV and the threshold pair keeps 0.44 and 0.39 V. Over 16 samples at ff, 1.62 V, 85 C the rising trip spans 12.0 to 16.6 mV (sigma 1.42 mV), against 13.6 to 18.1 mV for the earlier cell.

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

With a 120 um2 lvt signal pair, a 24 um2 lvt second stage and a 2 um2 lvt mirror, the rising trip point spread from 9.0 to 20.0 mV over 16 samples (sigma 2.75 mV), so a 1.5 fC pulse (7.5 mV) could arm. The second stage and its mirror took about as much as the signal pair, behind a first stage gain of only 2.4. The signal pair became 250 um2, the threshold pair 150 um2, the mirror a 9 um2 standard nfet and the second stage 40 um2. The larger devices made arm late (0.2 ns ahead of fire at 10 fC), so the first-stage tails were raised from 6 to 8 uA with loads cut to match, and the second stage from 4 to 6 uA. The CFD's latch tail went from 7.5 to 5 uA and its reference from 2 to 1 uA to pay for it.

That cell was recorded at sigma 1.13 mV, but the same command gives 1.78 mV today (12.1 to 17.8 mV), above the 1.4 mV budget. A run that shifts each matched gate by 2 mV (scratch sensitivity deck, tt, schematic, not kept) divides the spread of the final cell as below, each share being the sensitivity times the pair's kit sigma.

| Pair | Sensitivity | Share of the rising trip's sigma |
|---|---|---|
| signal pair, lvt, 250 um2 | 1.00 | 0.97 mV |
| second-stage pair, lvt, 48 um2 | 0.27 | 0.60 mV |
| mirror, 9 um2 | 0.23 | 0.36 mV |
| threshold pair, 600 um2 | 1.00 | 0.34 mV |
| first-stage tails, 64 um2 | 0.09 | 0.17 mV |
| output stage | under 0.01 | none seen |
| sum | | 1.26 mV |

The second stage and its mirror count through the first stage's gain, which the threshold pair's headroom bounds, so the loads were raised to that bound (61 kOhm) and the second-stage pair and the threshold pair were made larger. Each step against the spread costs arm lead, because the loads and the second-stage gates set the first stage's time constant. The second-stage tail went from 6 to 7.5 uA to take some of it back. The attempts are in the table of the next section.

### The arming threshold falls at the fast, hot, low-supply crossing

At ff, 1.62 V, 85 C the comparator armed at 6.6 mV rising for a 15 mV thr, so a 1.5 fC pulse fired out (`make crossings`). The 3 um by 3 um mirror of the second stage needs 0.67 V of gate there, which left the lvt pair 85 mV from source to drain and out of saturation, so the second stage lost its gain (its outputs 25 mV apart at rest, against 166 mV at tt) and its own balance set the trip. The fix keeps the mirror and lifts the loads instead. The 61 kOhm loads put sum_p and sum_n 0.38 and 0.43 V above vss there, the pair's sources follow, and the outputs rest 60 mV apart. The rising trip at the crossing is 15.6 mV.

| Attempt | Change | Trip rising at the crossing | Trip sigma, 16 samples | Other figures | Outcome |
|---|---|---|---|---|---|
| 1 | lvt threshold pair of the signal pair's size | no trip | | pair 31 to 73 mV from triode at tt | not adopted |
| 2 | as 1, loads of 90 and 70 um | no trip | | rising trip 4.1 to 15.5 mV over the corners | not adopted |
| 3 | standard threshold pair of 200 and 400 um, weak inversion | 7.9 and 8.4 mV | | | not adopted |
| 4 | hysteresis current steered to vss while unarmed | 7.0 mV | | | not adopted |
| 5 | mirror 12 um by 3 um, output stage 6 um by 3 um | 14.0 mV | | arm 6.5 ns later at 10 fC, walk 7.0 ns at tt | not adopted |
| 6 | mirror 6 um by 1.5 um, output stage 3 um by 1.5 um | 12.9 mV | | ENC 1588 e at ss_1v62_85C, a solver artefact (see below) | not adopted |
| 7 | mirror 3 um by 0.75 um, output stage 1.5 um by 0.75 um | 13.3 mV | 2.94 mV | ENC 1536 e | not adopted |
| 8 | attempt 6 on the gated cell | 12.9 mV | 2.01 mV | hysteresis read 0.7 mV at the crossing (the trip deck's fault below) | not adopted |
| 9 | mirror and output stage nfet_01v8_lvt, 3 um by 3 um and 1.5 um by 3 um | 13.3 mV | 1.64 mV | 14.3 to 16.1 mV at the corners | not adopted |
| 10 | 8.1 kOhm under both loads, lifting them by 123 mV | 13.5 mV | 1.85 mV | 14.3 to 16.1 mV at the corners | not adopted |
| 11 | loads 189 um, threshold pair 85 um by 3.5 um, first-stage tails 16 um by 4 um | 12.8 mV | 1.42 mV | walk 0.53 ns, arm lead 8.3 ns at tt | not adopted |
| 12 | as 11, threshold pair 60 um by 5 um, second stage 26 um by 2 um, output stage on 3 uA | 12.2 mV | 1.27 mV, estimate | trip 13.8 mV at tt, arm lead 5.8 ns at tt | not adopted |
| 13 | as 11, threshold pair 120 um by 5 um, both pairs in two fingers, second stage 30 um by 2 um on 7.5 uA, output stage on 3 uA | 17.1 mV | 1.23 mV, estimate | arm lead 5.0 ns at tt | not adopted |
| 14 | as 13 with the second stage 24 um by 2 um and the output stage as before | 15.6 mV | 1.32 mV | 14.3 to 16.2 mV at the corners, walk 0.50 to 0.71 ns, arm lead 7.4 to 10.6 ns, ENC as the cell before once checked against the transient (see below) | adopted |

Attempts 1 to 7 predate the gated cell. Attempts 8 to 14 come from scratch copies of the cell: trips from runs/arming_trip.sp (schematic, the crossing as a corner of a scratch configuration, the same as `--corner ff_1v98_m20C --at vdd=1.62 --at temp=85`), the estimates from the sensitivity deck, arm lead and walk of 11 from the walk bench and of 12 and 13 from a scratch timing deck at tt (extracted core). Attempt 14 was the committed cell until the faster first stage (section "The arming comparator armed late"), and its figures came from the runs named in Records and Figures at the corners.

### The trip deck ran into the stuck timer

A 40 us triangle read a falling trip of 20 mV, above the rising one, because the stuck timer had dropped arm on the way up. The falling trip was then taken on an 8 mV/us ramp down from 25 mV. At ff, 1.62 V, 85 C the timer ends after 2.0 us, before that ramp reached the trip, so every cell read 12.2 mV falling there, and attempt 6 showed 0.7 mV of hysteresis. The ramp now starts at 20 mV and falls at 10 mV/us, and reaches 5 mV 1.6 us after arming. runs/arming_trip.sp, schematic.

### A 1 pC hit fired out twice

out was arm and fire, and a 1 pC hit keeps arm high for 1.0 to 1.5 us while the CFD crosses twice in the pulse's tail, so out fired 64 and 538 ns after the hit at tt (overload_first_pulses = 2 at every corner). arm itself stays at the rail through the pulse at every corner, so gating by arm alone cannot separate the two. A latch that let only the first fire of each arm period through was the first fix, and the overload flag described under Arming replaced it (next notes). Overload bench, four corners, extracted core.

### The gating latch set itself on the rising edge of fire

The first gate held seen in a NOR latch set by fire and spent in a latch set by seen and fire_b. At ff_1v98_m20C seen rose before fire_b had fallen, spent was set while fire was still high, and out never rose for 10 fC (channel, walk and leakage missed there). Setting seen through fire_b did not cure it: the NAND that set seen switches with fire_b near vdd minus a pfet threshold while the nfet on fire_b in spent's set path still conducts, so out fell 0.5 ns after rising at 20 fC and did not rise at 40 and 100 fC. At ss_1v62_m20C the start-up bench's 5 ns steps also let the NAND latch flip with fire low. seen is now a precharged node whose output rises through a weak pull-up into a pfet capacitor, 7 to 16 ns after fire, and holds no state of its own. Scratch probes with the latch nodes saved, extracted core.

### The one-pulse latch blocked a second hit

The latch that passed only the first fire of each arm period also blocked a second hit that came while arm was still high. Two 50 fC hits 100 and 125 ns apart fired the CFD twice and out once at tt_1v80_27C, and out fired twice only from 150 ns (scratch probe of the fixture's two steps, schematic core). Its dynamic node seen_b also had no hold capacitor, because the device meant for it had its drain on the node and its gate at vss. The latch and its nodes were removed, and out is now gated by the overload flag, which acts only while csa_out sits near its rail.

### The first overload comparator never tripped at tt

The first flag compared csa_out with a level 0.2 V below vdd on an nfet pair with a pfet mirror load. With both gates near vdd the reference side's device sat in triode below its mirror diode, the active side's drain fell only to the tail at about 0.74 V, and the inverter behind it stayed near its threshold, so at tt_1v80_27C the flag never rose through a 1 pC hit. A second pmos stage made the level but the triode device still moved the trip 0.18 V below its reference. The pair was replaced by a copy of a pfet diode with its source on csa_out, which needs no headroom below the rail. Scratch DC sweeps of csa_out on the cell and a 1 pC probe, schematic and extracted core.

### The faster arming comparator armed before the lobe

With the faster arming comparator, arm rises 25 to 38 ns after the hit at tt_1v80_27C, before the early lobe of the pulse has set the CFD latch unfired. In 6 of 16 mismatch samples the latch rested fired, so fire and out pulsed for 1 to 3 ns on arm's rising edge and again at the crossing, two out pulses at 20 to 100 fC (walk bench of the signoff run, samples 5, 7, 8, 9, 10 and 14). The same happened when arm rose again for the second of two hits while the latch still held the first hit's decision, so the double-hit bench counted three pulses at one or two separations at every corner. The hold now also waits for ready, which is set once decide has been low while arm is high and cleared by a low arm. A 16-sample scratch run of 10, 20, 40 and 100 fC at tt_1v80_27C then gave exactly one pulse at every charge and sample (extracted core). Holding arm back instead, with a gate capacitor on armed that delays it by about 6 ns, also passed the 16 samples, but it gave arming delays of 15.0 to 18.2 ns at the four corners against the 15 ns row and arm leads of 14.7 to 24.5 ns (walk bench on a scratch copy, extracted core), so it was not adopted.

### The ENC rise of the sixth mirror came from the solver

Attempt 6 raised ENC at ss_1v62_85C from 1536 to 1588 e. Both cells were compared at ss_1v62_85C on scratch configurations, with the core extracted.

| Figure | Cell before this revision | Attempt 6 |
|---|---|---|
| ENC, noise bench | 1536.1 e | 1588.1 e |
| gain_1fc_mv | 4.7601 | 4.7601 |
| output noise, noise_shares | 1164 uV | 1203 uV |
| share of csa_core / csa / shaper / bias | 35.0 / 19.8 / 43.9 / 1.32 % | 37.0 / 20.9 / 40.8 / 1.26 % |
| share of cfd / arming | 0.027 / 0.024 % | 0.025 / 0.023 % |
| armed, arm, sum_p, sum_n after 40 us of transient | 56.0 mV, 0.6 uV, 430.9 mV, 388.6 mV | 13.3 mV, 0.6 uV, 430.9 mV, 388.6 mV |

The rest states from the transient equal the operating point, and outside the arming cell no node of the operating point moved. In power, the noise of every csa_core and csa device rose by 13 % and the shaper's own noise did not, while the spectrum differed only from 0.3 to 20 MHz (up to 5 % in amplitude). csa_out's AC response to the injection rose by up to 10 % over the same band, also with the arming cell's input held by a 1 GOhm and 1 uF filter and with its bias line held by 1 uF, which leaves no path from the cell to the CSA. The cell before this revision gives the same response when its own netlist is solved with pivrel 0.5 or with KLU, and its noise bench with pivrel 0.5 gives 1588.1 e.

The noise bench's answer therefore depends on the sparse solver's pivot order, which moves with values anywhere in the netlist. The 1 fC pulse from the transient decides which answer is right. The step response computed from the same AC solution gives 4.763 mV for the cell before this revision, against 4.760 mV from the transient, and 5.124 mV for attempt 6. The rise was not noise of the comparator.

The same two answers occur at every corner (scratch noise bench with an AC run and the 1 fC transient added, pivrel of 0.001, 0.01 and 0.1, extracted core). The percentage gives how far the 1 fC peak computed from the AC solution lies above the transient's.

| Corner | ENC where AC and transient agree within 0.2 % | ENC where they do not | Cell before, bench | Final cell, bench |
|---|---|---|---|---|
| tt_1v80_27C | 1359.0 e | 1393.8 e (5.5 % high) | 1358.9 e | 1393.8 e |
| ss_1v62_85C | 1536.1 e | 1588.1 e (7.7 % high) | 1536.1 e | 1588.1 e |
| ss_1v62_m20C | 1133.5 e | 1148.4 e (3.0 % high) | 1133.5 e | 1148.4 e |
| ff_1v98_m20C | 1259.3 e | 1282.3 e (3.9 % high) | 1282.3 e | 1259.3 e |

The final cell gives the agreeing answer of the cell before at tt, ss_1v62_m20C and ff_1v98_m20C under other pivot settings (1359.0, 1133.6 and 1259.3 e). At ss_1v62_85C none of the nine settings tried (pivrel 0.0001 to 1) gave it the agreeing answer. The cell before takes the disagreeing answer at ff_1v98_m20C in the bench as it stands, so its 1282 e there is 1259 e once checked against the transient. A 0.01 um2 change of three junction areas in the arming cell moved the final cell's bench figure at ff_1v98_m20C from 1282.4 to 1259.3 e.

The cause was found afterwards in Mf, which rests at exactly zero Vds, where the kit's model takes its small-signal stamp in either orientation by the sign of a rounding residue (channel notes, "The noise analysis had two solutions"). The bench fixture now draws 100 pA of strip leakage, Mf carries a definite current, and the noise bench gives one answer, which agrees with the transient.

With that fixture, the final channel with the arming cell before this revision and with the final cell gives 1194.1 and 1194.2 e at tt_1v80_27C, 1344.5 and 1344.5 e at ss_1v62_85C, 982.4 and 982.4 e at ss_1v62_m20C, and 1120.7 and 1120.8 e at ff_1v98_m20C (`signoff sim signoff/baofe.toml noise` at each corner, csa_core extracted, the older cell in a scratch worktree). The new cell moves ENC by under 0.01 % at every corner.

### The avg pair leaves saturation at the peak of a large pulse

Once shaper_out stands far above avg the signal pair is fully steered, xin_avg carries the whole 8 uA into sum_n, and the threshold pair's share lands there too. sum_n then rises by about a quarter of a volt and sum_p falls by as much, so xin_avg keeps 25 mV over its Vdsat at the peak of a 100 fC pulse at ss, 1.62 V, -20 C and -39 mV at ff, 1.62 V, 85 C, against 516 and 278 mV at rest (runs/headroom.sp, schematic). xin_thr keeps 62 and 118 mV there. The comparator is fully tripped at that moment, so the trip points and the timing do not depend on it, but the review asked for 50 mV on every pair device.

A pair of nfet_01v8_lvt diodes (w = 1 um, l = 0.5 um), connected anti-parallel between sum_p and sum_n so that they stay off near the trip, was tried first. It moved the margins at the peak only to 33 and -37 mV, because the diodes see 0.25 V of source bias and need about 0.5 V of difference to conduct, which is all the swing there is (the same headroom command on a scratch copy of the cell, not kept). It was not adopted. The swing is the loads' drop times the share of the tail that moves, so it falls with the load resistance, which is also the arming comparator's speed lever. The faster first stage of the next section swings about 0.2 V. With it and the shaper as it now stands, at the peak xin_avg keeps 231 mV at ss, 1.62 V, -20 C and 51 mV at ff, 1.62 V, 85 C, and xin_thr 255 and 228 mV (the headroom run of `make records` at the twelve crossings of supply and temperature, schematic). At tt and ss with 1.62 V and 85 C xin_avg keeps only 38 and 45 mV, short of the 50 mV asked, and that stands in `signoff/pending` (headroom_arming_avg).

### The arming comparator armed late

At 10 fC the earlier cell raised arm 22 to 32 ns after shaper_out minus avg crossed thr, so arm led out by only 7.25 ns at ff_1v98_m20C and would have come after the CFD crossing at the shortest peaking setting. The arming delay here is the time of arm's rising 50 % edge minus the first time after the injection edge at which shaper_out minus avg rises through thr, read from the walk bench's 10 fC run. At tt its 26.9 ns (replay deck below) divided into 12.5 ns until the first stage balanced, 9.1 ns for cmp_y to fall from its rest near tail_c to cmp_x, 4.7 ns for armed to rise on 1.8 uA and 0.6 ns for the gate. The first stage's time constant at rest was 18 ns (61 kOhm with about 0.3 pF a node), and the second stage's gates made most of that capacitance. cmp_y rests near tail_c because the first stage's rest difference steers the second pair fully, so it swings 0.2 to 0.5 V before the output stage trips.

The present cell runs the first stage on 20 uA a tail into 20 kOhm, widens both pairs at the same areas for gm, gives the second stage twice the current with a smaller pair, and replaces the output stage by a small device against 2 uA. The second pair's body at vdd and the strength of xcs keep the trip at ff, 1.62 V, 85 C, where the second pair sits close to triode.

| Figure | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C |
|---|---|---|---|---|
| arming delay at 10 fC, before / now | 26.84 / 10.43 ns | 32.16 / 12.15 ns | 30.01 / 11.99 ns | 22.44 / 8.89 ns |
| arm lead at 10 fC, before / now | 9.15 / 25.59 ns | 10.51 / 30.53 ns | 10.58 / 28.58 ns | 7.25 / 20.83 ns |
| walk, before / now | 1.00 / 1.00 ns | 1.00 / 1.00 ns | 0.90 / 0.86 ns | 1.32 / 1.06 ns |
| ENC, before / now | 1194.2 / 1194.5 e | 1344.5 / 1344.8 e | 982.4 / 982.6 e | 1120.8 / 1121.2 e |

Delays, leads and walk come from `signoff sim signoff/baofe.toml walk --corner tt_1v80_27C,ss_1v62_85C,ss_1v62_m20C,ff_1v98_m20C --samples 0` and ENC from the noise bench run the same way, csa_core extracted, each for both cells. The channel gives no pulse at 0 and 1.5 fC and one at 10 and 100 fC at the four corners and at the seven crossings of make crossings. Those figures predate the CFD's ready hold. In 6 of the 16 mismatch samples at tt this cell armed before the CFD's latch had been set unfired, and the hold answers that (section "The faster arming comparator armed before the lobe"). The signoff figures with the hold are under Figures at the corners.

What sets the trip points was checked with the hysteresis switch removed in a scratch copy of the cell and a DC sweep of the input (schematic, not kept). Where the first stage balances, the trip lies at 13.97 mV at ss_1v62_85C and 14.24 mV at ff, 1.62 V, 85 C, against 15.02 to 16.14 mV at the cold corners and at tt (14.05 to 16.02 mV for the earlier cell). That part does not depend on the stage's speed. The earlier cell tripped at 15.6 mV at the hot crossing because its second stage, short of gain there, added 1.2 mV, and the new cell's output stage moves it by a few tenths of a millivolt at most.

Each attempt below starts from the one named in its change. Delays are arming delays at tt_1v80_27C / ss_1v62_85C / ss_1v62_m20C / ff_1v98_m20C from a scratch deck that replays the walk bench's 10 fC shaper_out, avg and fire of each corner into the arming cell with the real bias block (schematic, not kept), which gives the earlier cell within 0.1 ns of the walk bench. The crossing is ff, 1.62 V, 85 C, trips come from runs/arming_trip.sp and sigma from its 16 samples at tt (schematic), and the headroom at the peak of 100 fC comes from runs/headroom.sp at the crossing (schematic).

| Attempt | Change | Arming delay | Other figures | Outcome |
|---|---|---|---|---|
| 1 | loads 63 um (20 kOhm), first-stage tails 24 uA | 20.1 / 23.9 / 22.0 / 16.7 ns | first-stage time constant 5.6 ns, gain 3.08 | the second stage became the slowest part |
| 2 | 1 with the second stage on 15 uA over a 6 um by 3 um mirror, xcs 1.2 um by 1 um against 4.4 uA | 13.1 / 15.4 / 14.0 / 11.1 ns | rising trip 12.0 mV at the crossing, sigma 1.23 mV | not adopted, xcs tripped above cmp_x where the second stage has little gain |
| 3 | 2 with xcs 2.4 um by 2 um | 16.8 / 19.9 / 18.1 / 14.2 ns | 14.4 mV at the crossing | not adopted, xcs loads cmp_y |
| 4 | 2 with diode loads on both second-stage outputs and armed driven by mirrored copies of both currents | 21.6 / 24.5 / 21.4 / 19.4 ns with quarter copies, 17.7 / 20.4 / 17.5 / 15.8 ns with full copies | 7 uA more than 2 with full copies | not adopted, the copies are slow at low current |
| 5 | 2 with the pull-up mirrored from a copy of xcs biased at cmp_x | 15.8 / 19.0 / 18.1 / 13.3 ns | 18.1 mV at the crossing | not adopted |
| 6 | 2 with xcs from 1.2 um by 0.8 um to 3.6 um by 1 um | 13.0 / 15.3 / 13.8 / 11.0 ns to 16.7 / 19.7 / 17.6 / 14.2 ns | 13.5 to 17.3 mV at the crossing | 1.8 um by 1 um kept (14.3 / 16.7 / 15.1 / 12.1 ns, 15.9 mV) |
| 7 | 6 with the signal pair 200 um by 1.25 um and the threshold pair 240 um by 2.5 um | 13.9 / 16.3 / 15.7 / 11.8 ns | gain 3.77, time constant 7.5 ns, sigma 1.16 mV | kept for the gain |
| 8 | 7 with the second pair 24 um by 1.5 um, 20 um by 1.2 um or 16 um by 1 um | 12.3 / 14.5 / 14.0 / 10.4 ns, 11.1 / 13.2 / 12.9 / 9.3 ns, 10.4 / 12.3 / 12.0 / 8.7 ns | sigma 1.18, 1.22 and 1.30 mV | 20 um by 1.2 um kept, hysteresis current raised to hold 3.5 to 3.7 mV |
| 9 | 8 with loads 55 um or 50 um for the headroom | 10.3 / 12.1 / 12.1 / 8.7 ns and 9.8 / 11.4 / 11.6 / 8.3 ns | xin_avg 45 and 94 mV at the peak, 16.4 and 17.7 mV at the crossing, sigma 1.28 and 1.33 mV | 50 um kept with a 24 um by 1.5 um second pair (sigma 1.26 mV), but 17.6 mV at the crossing, where the second pair rests 0.11 V from source to drain and cmp_y only 27 mV above cmp_x |
| 10 | 8 or 9 with the mirror 8 um by 2.5 um | 11.5 / 13.5 / 13.6 / 9.7 ns with xcs 2.4 um by 1 um | 9.1 mV at the crossing with xcs 1.8 um by 1 um, 12.1 and 12.2 mV with 2.4 um by 1 um | not adopted, cmp_x fell below the trip point of xcs |
| 11 | 9 with the second pair's body at vdd | 11.5 / 13.4 / 12.9 / 9.9 ns | 14.7 mV at the crossing, outputs 120 mV apart at rest there, xtail_c 0.12 V over Vdsat at ss_1v62_m20C | adopted |
| 12 | 11 with the second pair 30 um by 1.2 um and the output stage from 1.8 um by 1 um on 4.4 uA to 0.6 um by 0.67 um on 2.2 uA | 9.7 / 11.1 / 11.0 / 8.4 ns | 13.8 mV at the crossing | kept for now |
| 13 | 12 with the first-stage tails on 20 uA into 60 um, or on 16 uA into 75 um | 10.3 / 11.8 / 11.7 / 8.9 ns and 11.1 / 12.9 / 12.8 / 9.6 ns | arm lead at ff_1v98_m20C 20.8 and 20.1 ns, xin_avg 74 and 49 mV at the peak | 20 uA kept |
| 14 | 13 with xcs 0.8 um by 0.5 um, so that it trips within a few tenths of a millivolt of the first stage's balance | 10.5 / 12.3 / 12.0 / 9.0 ns | 14.6 mV at the crossing, sigma 1.24 mV | adopted |

More second-stage current (20 uA with an 8 um by 3 um mirror) saved about 0.3 ns for 5 uA and was not adopted. An output stage on 5 uA with a larger xcs was slower than on 4.4 uA, and one on 1.2 uA was no faster than on 2.2 uA.

### Poly resistor sheet value

res_high_po is near 325 Ohm a square in the kit models, not 1 kOhm, so the 5 us average takes 1.3 MOhm in four 360 um segments into 3.9 pF. The kit also gives res_high_po no mismatch, so resistor loads add nothing to the offsets above.
