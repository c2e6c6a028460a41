# Design notes

The channel is a folded-cascode charge amplifier around a single pfet M1, a CR-RC^3 shaper whose four time constants are poly resistors against capacitors, a constant-fraction discriminator and a leading-edge arming comparator, and a bias network. The input core (M1, Cf, Mf) is drawn and extracted; every other block is simulated from its schematic with junction areas and estimated wire loads. The block notes (notes/csa.md, notes/shaper.md, notes/cfd.md, notes/channel.md, notes/layout.md, notes/model.md) describe each block in detail and keep every design failure met, with its cause and fix. This page gives the budgets, the runs that the review asked for and the state of the rows.

## Blocks

| Block | Contents | Current at tt |
|---|---|---|
| csa_core | M1 (pfet_01v8, 200 fingers of 10 um, L 0.18 um), Cf (four MIM units, 0.6 pF), Mf (pfet_01v8_lvt, W 20 um, L 5 um, well on csa_ls) | 568 uA in M1 |
| csa | fold sink over 0.37 V of poly degeneration, NMOS cascode, PMOS load and cascode, native follower for csa_ls, Mf's gate replica referred to a copy of vcr | 80 uA |
| shaper | CR stage (Cpz equal to Cf, Mpz a copy of Mf, C1 and R1 around a two-stage amplifier at vcr), AC coupling to the pole level with a power-up assist, three unity followers, two RC poles on nfet_01v8_lvt capacitors, inverting output stage with Rf parallel C3 as the third pole | about 570 uA |
| cfd | slow average gated by arm, three-section RC delay, capacitive half, coupled nfet pair, three resistor-loaded stages, latch gated by arm | 51 uA |
| arming | differential-difference comparator with switched hysteresis, stuck timer, out = arm and fire | 34 uA |
| bias | 10 uA sinks for every block, replica of M1 in a small folded cascode for vcr, filtered | 24 uA |

The block currents come from idle transients of each block in scratch decks that were not kept, recorded in the block notes. The whole channel draws 2.36 mW at tt (power row of the signoff run).

## Departures from the plan

| Block | Plan | As built | Reason |
|---|---|---|---|
| csa | level shift by a resistor with mirrored current | native nfet follower | the resistor and the feedback devices' wells loaded csa_out, which slowed it |
| csa | Mf's gate replica referred to the rest level | referred to a copy of vcr made by two matched lvt devices, so vcr carries no current | vcr is the copy of the input's rest level that exists in the channel |
| shaper | three RC poles on grounded thin-oxide capacitors at the CR level | cr_out coupled by 2 pF into x0 at 0.75 vdd, two RC poles on nfet_01v8_lvt capacitors there, the third pole as Rf parallel C3 in the output stage | no thin-oxide capacitor stays in strong inversion at the CR level at ss_1v62_m20C |
| shaper | MOS capacitors move against the poly over the corners | they move by under 1 % (0.994 to 1.006) | measured with runs/corner_factors.sp; the peaking spread comes from the poly, the MIM of C1 and C3, and the CSA |
| cfd | average frozen while arm is high | the average's input is opened while arm is high, and a stuck timer in arming holds arm low after 2.3 to 3.2 us armed | a frozen average never charges after power-up, because the comparator starts armed |
| cfd | offset costs 1 ns per mV at 10 fC | about 1.5 ns per mV | cfd_offset run below |

## Peaking budget

Each time constant's corner factor comes from the kit (runs/corner_factors.sp); the full table with the CSA pole is in notes/shaper.md. The poly moves by 0.864 (ff_1v98_m20C) to 1.137 (ss_1v62_85C), the MIM by 0.871 to 1.139, the nfet_01v8_lvt pole capacitors by under 1 %, and the CSA's dominant pole runs from 5.2 to 7.5 ns. Two time constants (R1 C1 and Rf C3) are poly against MIM, so they move by 0.753 to 1.295, and the two RC poles by the poly alone. The peaking measured over 10 to 100 fC in the signoff run spans 58.65 to 59.77 ns at ss_1v62_85C and 40.08 to 40.67 ns at ff_1v98_m20C, 47.69 to 49.08 ns at tt_1v80_27C, in the signoff run of this revision (`signoff run signoff/baofe.toml`, csa_core extracted, the other blocks from their schematics). The ratio of the extremes is 1.49 (59.77 over 40.08 ns), above the 1.45 that the revision aimed at, so both ends sit close to the 40 and 60 ns limits and the row holds with little margin.

## Noise

ENC is the integrated output noise of the noise bench over the peak gain of a 1 fC transient, with the core extracted. The row is missed at tt_1v80_27C and ss_1v62_85C. Each attempt at it is recorded below, with the whole channel's ENC from the run named.

| Attempt | Change | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C | Run |
|---|---|---|---|---|---|---|
| first cut | shaping time constants of 5.5 ns | 1920 e | 2186 e | 1673 e | 1781 e | signoff run of the first cut, schematic |
| 1 | time constants near 15 ns, output stage with a tee carrying the third pole | 2510 e | 2743 e | 2250 e | 2537 e | `signoff sim signoff/baofe.toml pulse noise` at the four corners, extracted core |
| 2 | tee replaced by a third follower and an active third pole, CR mirror degenerated, CSA and bias filters and mirrors made quiet | 1554 e | 1773 e | 1280 e | 1428 e | first signoff run of this revision, extracted core |
| 3 | AC coupling made slower and the CR amplifier's offset cut, for the positive-hit rebound | 1543 e | 1762 e | 1291 e | 1415 e | `signoff sim signoff/baofe.toml noise` at the four corners, extracted core |
| 4 | C1 cut from 0.156 to 0.111 pF with R1 lengthened, output gain lowered to 3.3, time constants trimmed for the peaking window | 1359 e | 1536 e | 1134 e | 1282 e | signoff run of this revision, extracted core |
| 5, not adopted | C1 cut further to 6.85 um, R1 and Rin lengthened to match | 1354 e | 1541 e | 1109 e | 1247 e | `signoff sim` of pulse and noise on a scratch copy of the shaper, extracted core |

The row now misses only at ss_1v62_85C, by 36 e. The fifth attempt shows that the CR stage's gain is spent: ENC at ss_1v62_85C did not fall, INL at ff_1v98_m20C rose to 1.02 % and the peaking left the window at both ends (39.2 and 60.1 ns), so it was not adopted. Noise shares at tt before attempt 4 (runs/noise_shares.sp, `make records`): M1 about 840 e, the rest of the CSA about 650 e (PMOS load, fold sink and its resistors, cascode), bias about 200 e, shaper about 1100 e with R1 near 500 e. The load and the fold sink are held by headroom at 1.62 V: a source resistor on the load left it 18 mV out of saturation at ss, 1.62 V, -20 C. The next steps are a CR stage with more gain still (its output can swing to about 0.15 V at the slow, cold corner), larger pole capacitors with shorter pole resistors, and a lower-noise load for the charge amplifier.

## Mismatch

All at tt_1v80_27C over 16 fixed seeds, csa_core extracted, from the signoff run of this revision (`signoff run signoff/baofe.toml`, csa_core extracted, the other blocks from their schematics): walk 0.01 to 2.96 ns, arm ahead of out at 10 fC 10.5 to 18.7 ns, exactly one pulse at 10 and 100 fC and none at 0 and 1.5 fC in every sample, and INL 0.29 to 0.62 %.

The arming trip points over the same 16 samples come from `signoff sim runs/runs.toml arming_trip --schematic --samples 16 --corner tt_1v80_27C` (in `make records`): rising 12.2 to 16.8 mV (sigma 1.13 mV), falling 8.4 to 12.7 mV (sigma 1.11 mV), hysteresis 3.7 to 4.1 mV, for a 15 mV thr. The budget asked for 1.4 mV of offset sigma or less.

The review's run with a 3 mV source in series with one CFD input is `signoff sim runs/runs.toml cfd_offset --schematic --corner tt_1v80_27C` (in `make records`). It shifts the delayed-side input device's threshold by 3 mV of each sign, which equals a source in series with its gate. On the final channel it gives 4.50 ns of walk at +3 mV (10 fC at 66.0 ns, 100 fC at 61.5 ns) and 4.50 ns at -3 mV (56.0 and 60.5 ns), with no pulse at 1.5 fC and one at every charge from 10 to 100 fC (schematic core, build/lead/cfdo). The walk per millivolt at 10 fC is therefore about 1.5 ns, against the plan's 1 ns, and a 3 mV offset still holds the 5 ns row. On the channel of the first shaper cut the same run gave 5.5 and 6.0 ns.

## Crossings

`make crossings` runs each block's shortest bench (channel, pulse, csa_loop, shaper_loop, pole_cv) once at the crossings of the specification's ranges, with runs/crossings.toml, which includes the locked limits and adds the corners. The core is extracted.

| Crossing | function | gain mV/fC | INL % | peaking ns | CSA margin deg | shaper margin deg | pole C spread % |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -20 C (the CI corner) | met | 4.97 | 0.25 | 52.1 to 52.8 | 93.8 | 69.2 | 1.77 |
| ss, 1.98 V, -20 C | met | 5.02 | 0.33 | 51.6 to 52.1 | 93.2 | 69.2 | 1.10 |
| ff, 1.62 V, 85 C | **missed**: 1.5 fC fires | 4.50 | 0.72 | 46.6 to 47.0 | 88.6 | 60.3 | 1.83 |
| ss, res and cap low, 1.62 V, -20 C | met | 5.20 | 0.85 | **38.0 to 38.8** | 88.3 | 60.2 | 1.77 |
| ss, res and cap low, 1.62 V, 85 C | met | 4.97 | 0.62 | 43.6 to 44.3 | 85.8 | 60.2 | 2.01 |
| ff, res and cap high, 1.98 V, -20 C | met | 4.92 | 0.26 | 53.8 to 55.5 | 95.5 | 69.0 | 1.04 |
| ff, res and cap high, 1.98 V, 85 C | met | 4.34 | 0.49 | **62.3 to 63.4** | 93.9 | 70.5 | 1.12 |

Two of the misses were expected by the plan: the passives against the transistors span more R times C than the 40 to 60 ns window allows, so peaking runs out at ss with res and cap low at -20 C and at ff with res and cap high at 85 C. They are listed. The third is new: at ff, 1.62 V, 85 C the arming comparator arms on a 1.5 fC pulse of 6.8 mV. It is listed, with the attempts below.

The pole capacitor spread of 2.01 % at ss with res and cap low at 85 C is at a corner where its row does not apply.

The arming comparator's trip points at that crossing come from runs/arming_trip.sp (`signoff sim runs/runs.toml arming_trip --schematic --corner ff_1v98_m20C --at vdd=1.62 --at temp=85`, in `make records`): 6.6 mV rising and 12.2 mV falling for a 15 mV thr, against 15.0 and 11.1 mV at tt_1v80_27C. At rest the second stage's outputs sit only 25 mV apart there (166 mV at tt), because its 3 um by 3 um nfet mirror needs 0.67 V of gate and leaves the lvt pair 85 mV from source to drain. Seven changes were tried on scratch copies of the arming cell, at the crossing and at the four corners. None was adopted.

| Attempt | Change | Trip rising at the crossing | At the corners |
|---|---|---|---|
| 1 | threshold pair made pfet_01v8_lvt of the signal pair's size | no trip | threshold pair 73 and 31 mV from triode at tt |
| 2 | as 1, with the loads shortened from 135 to 90 and 70 um | no trip | rising trip 4.1 to 15.5 mV, hysteresis of either sign |
| 3 | threshold pair pfet_01v8 of 200 and 400 um, in weak inversion | 7.9 and 8.4 mV | 15.4 to 17.1 mV |
| 4 | hysteresis current steered to vss while unarmed, switches 0.5 um long | 7.0 mV | unchanged |
| 5 | second-stage mirror 12 um by 3 um, output stage 6 um by 3 um | 14.0 mV | 14.7 to 16.4 mV, but out 6.5 ns later at 10 fC and walk 7.0 ns at tt |
| 6 | second-stage mirror 6 um by 1.5 um (the old area), output stage 3 um by 1.5 um | 12.9 mV | 14.3 to 16.1 mV, walk 0.54 ns at tt, one pulse at every crossing; but ENC at ss_1v62_85C 1588 e against 1536 e (full signoff run of commit f9e1283, csa_core extracted) |
| 7 | second-stage mirror 3 um by 0.75 um, output stage 1.5 um by 0.75 um | 13.3 mV | 14.2 to 16.0 mV and ENC unchanged, but the rising trip over 16 samples spreads with sigma 2.94 mV (11.3 to 21.9 mV) against 1.13 mV |

In attempt 6 only the arming cell's own nodes moved at the operating point, so the comparator's noise reaches shaper_out once its second stage keeps its gain; a binding row that already misses got worse, so it was reverted. The item stays listed.

## Model

model/channel.va is fitted at each corner by the model bench (notes/model.md). In the signoff run named in the datasheet's results table (`signoff run signoff/baofe.toml`, csa_core extracted, the other blocks from their schematics) its shaper peak agrees with the transistors' at 10, 50 and 100 fC within 0.28 % at tt_1v80_27C, 1.20 % at ss_1v62_85C, 0.79 % at ss_1v62_m20C and 1.37 % at ff_1v98_m20C, against the 3 % of the model_agreement row. Its ENC on 20 pF reads 1331, 1482, 1094 and 1293 e, against 1359, 1536, 1134 and 1282 e from the noise bench. The datasheet lists every parameter at every corner.

The planted fault tests/faults/pole_zero_unit_missing.patch drops one of the four units of Cpz. It fails the gain row (the pulse bench) and moves the zero that the model bench extracts by a quarter. Both faults of baofe.toml were caught in that run (faults: 2 of 2).

The long records run through the model with `make model-records`, which fits the parameters with the model bench at tt_1v80_27C and ss_1v62_85C and then runs measure/records.py on them. Every figure below is from the model, with the parameters of the corner named.

| Record | tt_1v80_27C | ss_1v62_85C | Transistors, for comparison |
|---|---|---|---|
| gain over 0 to 100 fC in 1 fC steps | 5.07 mV/fC | 4.83 mV/fC | 5.05 and 4.83 mV/fC (pulse bench, six charges) |
| INL over 0 to 100 fC in 1 fC steps | 0.78 % | 0.52 % | 0.48 and 0.13 % (pulse bench, six charges) |
| gain 1 % below its value at 1 fC | at 87.9 fC | at 97.2 fC | |
| gain 5 % below | at 134.8 fC | at 149.4 fC | the 150 fC run of the model bench is 5.7 % below 10 fC at tt |
| gain 10 % below | at 166.0 fC | at 184.1 fC | |
| ENC on 5, 10, 20 and 40 pF | 903, 1022, 1331, 2016 e | 1043, 1161, 1482, 2218 e | 1359 and 1536 e on 20 pF (noise bench) |
| output noise spectrum on 20 pF | build/records/model_tt_1v80_27C/records/spectrum.csv | the same for ss_1v62_85C | the transistors' .noise of the model bench; both are plotted in the datasheet |

The model's INL is larger than the transistors' because its output limit is one fourth-order law fitted at 150 fC; the compression of the transistor channel starts more abruptly. The gain points beyond 100 fC are the model's alone; the transistor channel is not run there in CI.

## Records

| Record | Run | Result |
|---|---|---|
| CPU time of one 2 us charge at ss_1v62_m20C | runs/charge_time.sp, `make records` | 21.3 s of analysis time with the core extracted, 12.7 s with the schematic core |
| headroom at ss, 1.62 V, -20 C | runs/headroom.sp, `make records` | Vds minus Vdsat: M1 0.85 V, fold sink 0.13 V, NMOS cascode 0.13 V, PMOS load 54 mV, load cascode 0.49 V, follower sink 0.15 V, arming threshold pair 0.74 and 0.68 V; vcr 5.3 mV below the input (schematic core) |
| headroom at ff, 1.62 V, 85 C | runs/headroom.sp at ff_1v98_m20C with vdd 1.62 V and 85 C | M1 0.87 V, fold sink 0.10 V, NMOS cascode 0.42 V, PMOS load 74 mV, load cascode 0.16 V, arming threshold pair 0.57 and 0.53 V (res low, as the corner carries); with res high the threshold pair keeps 0.47 and 0.42 V (arming_trip run from a scratch configuration, in notes/cfd.md) |
| input capacitance of the drawn core | benches/core_input.sp in `signoff run signoff/csa_core.toml` | 1.98 to 2.16 pF over the corners, extracted |
