# Design notes

The channel is a folded-cascode charge amplifier around a single pfet M1, a CR-RC^3 shaper whose four time constants are poly resistors against capacitors, a constant-fraction discriminator and a leading-edge arming comparator, and a bias network. The input core (M1, Cf, Mf) is drawn and extracted; every other block is simulated from its schematic with junction areas and estimated wire loads. The block notes (notes/csa.md, notes/shaper.md, notes/cfd.md, notes/channel.md, notes/layout.md, notes/model.md) describe each block in detail and keep every design failure met, with its cause and fix. This page gives the budgets, the runs that the review asked for and the state of the rows.

Unless a figure names another run, it comes from the signoff run of the datasheet's results table: `signoff run` of signoff/baofe.toml, signoff/fast_hot.toml and signoff/csa_core.toml of 2026-12-21 on the circuits and benches of commit 82e8cf7, with csa_core extracted (capacitance only) and the other blocks from their schematics. Every locked and own row of baofe is met at every corner and both of its faults are caught, and baofe and csa_core gave SIGNOFF PASS. fast_hot met its gain, INL, peaking and undershoot rows and missed its ENC row at both corners (SIGNOFF FAIL, before that row stood in `signoff/pending`). The records below come from `make records`, `make crossings` and `make model-records` on the circuits of commit 82e8cf7.

## Blocks

| Block | Contents | Idle current at tt |
|---|---|---|
| csa_core | M1 (pfet_01v8, 200 fingers of 10 um, L 0.18 um), Cf (four MIM units, 0.6 pF), Mf (pfet_01v8_lvt, W 20 um, L 5 um, well on csa_ls) | 603 uA (M1) |
| csa | fold sink over 0.47 V of poly degeneration, lvt NMOS cascode, PMOS load and cascode with bias generators that track the corner, native follower for csa_ls, Mf's gate replica referred to a copy of vcr | 77 uA |
| shaper | CR stage (Cpz of two Cf, Mpz two copies of Mf, C1 and R1 around a two-stage amplifier with a thick-oxide second stage, at vcr), AC coupling to the pole level with a power-up assist, three unity followers, two RC poles on native capacitors, inverting output stage with Rf parallel C3 as the third pole and its output device at the mirror's length and density | 540 uA |
| cfd | slow average gated by arm, three-section RC delay, capacitive half, coupled nfet pair, three resistor-loaded stages, latch, held unfired until it has been seen unfired while arm is high | 51 uA |
| arming | differential-difference comparator with switched hysteresis (first stage on two 20 uA tails into 20 kOhm loads), stuck timer, and an overload flag on csa_out that holds out low | 69 uA |
| bias | 10 uA sinks for every block, replica of M1 in a small folded cascode for vcr, filtered | 14 uA |

The currents are the idle supply current of each block, from runs/block_current.sp (`make records`, csa_core extracted), which puts each block on its own supply node. They add up to 1353 uA, and the 10 uA reference brings the channel to 1363 uA, 2.453 mW at 1.8 V, as the power row reads. The faster arming comparator's first stage took the arming cell from 35 to 69 uA, and the fold sink 4 % wider for the ENC rows at ff, 85 C took M1 from 578 to 603 uA.

## Departures from the plan

| Block | Plan | As built | Reason |
|---|---|---|---|
| csa | level shift by a resistor with mirrored current | native nfet follower | the resistor and the feedback devices' wells loaded csa_out, which slowed it |
| csa | Mf's gate replica referred to the rest level | referred to a copy of vcr made by two matched lvt devices, so vcr carries no current | vcr is the copy of the input's rest level that exists in the channel |
| shaper | three RC poles on grounded thin-oxide capacitors at the CR level | cr_out coupled by 4 pF into x0 at 0.75 vdd, two RC poles on native nfet_03v3_nvt capacitors there, the third pole as Rf parallel C3 in the output stage | no thin-oxide capacitor stays in strong inversion over the pole swing at ss_1v62_m20C |
| shaper | MOS capacitors move against the poly over the corners | the native pole capacitors move by 0.987 to 1.013 | measured with runs/corner_factors.sp; the peaking spread comes from the poly, the MIM of C1 and C3, and the CSA |
| cfd | average frozen while arm is high | the average's input is opened while arm is high, and a stuck timer in arming holds arm low after 2.0 to 3.2 us armed | a frozen average never charges after power-up, because the comparator starts armed |
| cfd | offset costs 1 ns per mV at 10 fC | about 1.6 ns per mV | cfd_offset run below |
| arming | out = arm and fire | out = arm and fire, held low by an overload flag while csa_out sits within about 0.2 V of vdd, so the cell takes csa_out | a 1 pC hit holds arm high for about 1.7 us while the CFD crosses a second time in the hump that follows, 0.6 to 0.75 us after the hit |
| cfd | output held unfired while arm is low | also held until the latch has been seen unfired while arm is high | the faster arming comparator can rise before the lobe sets a latch that rests fired |

## Peaking budget

Each time constant's corner factor comes from the kit (runs/corner_factors.sp); the full table with the CSA's rise is in notes/shaper.md. The poly moves by 0.864 (ff_1v98_m20C) to 1.137 (ss_1v62_85C), the MIM by 0.871 to 1.139, and the native pole capacitors by under 1.3 %. Two time constants (R1 C1 and Rf C3) are poly against MIM, so they move by 0.753 to 1.295, and the two RC poles by 0.876 to 1.122.

The peaking over 10 to 100 fC spans 48.86 to 49.17 ns at tt_1v80_27C, 58.70 to 59.29 ns at ss_1v62_85C, 52.14 to 52.55 ns at ss_1v62_m20C and 40.70 to 40.95 ns at ff_1v98_m20C. The ratio of the extremes is 1.457 (59.29 over 40.70 ns), so the row holds by 0.70 ns at ff_1v98_m20C and 0.71 ns at ss_1v62_85C. The time constants were trimmed to centre the window between those two corners. Narrowing the ratio needs a time constant off the MIM, and the one attempt at that is recorded under Noise.

## Noise

ENC is the integrated output noise of the noise bench over the peak gain of a 1 fC transient, with the core extracted. It reads 1178 e at tt_1v80_27C, 1328 e at ss_1v62_85C, 975 e at ss_1v62_m20C and 1116 e at ff_1v98_m20C, against the 1500 e row, and 1552 e at ff, 1.62 V, 85 C and 1522 e at ff, 1.98 V, 85 C with res and cap low (signoff/fast_hot.toml). The bench fixture draws 100 pA of strip leakage, which gives the noise analysis one solution (channel notes, "The noise analysis had two solutions").

The revision set out from the budget below, with the channel before it at 1536 e at ss_1v62_85C. Both columns come from runs/noise_shares.sp at ss_1v62_85C with the core extracted, the first on the channel before the revision (as the revision's budget quotes it) and the last from `make records`. The run's own total reads 1318 e, against 1328 e from the noise bench, because it divides by the gain of its own 1 fC calibration. Shares add in power.

| Group, e rms at ss_1v62_85C | Before | Target | Now | Now at tt_1v80_27C |
|---|---|---|---|---|
| csa_core (M1 and Mf) | 910 | 900 | 882 | 793 |
| CR amplifier (pair, mirror, second stage) | 510 | 300 | 346 | 281 |
| fold sink, its resistors and gate filter | 500 | 400 | 440 | 388 |
| R1 | 470 | 330 | 299 | 264 |
| PMOS load and its cascode bias | 420 | 350 | 358 | 329 |
| followers, pole resistors, output stage, coupling, shaper bias | 740 | 520 | 599 | 517 |
| cascode, bias network, Mpz and the rest | 290 | 250 | 265 | 253 |
| Total | 1536 | about 1270 | 1318 | 1169 |

The input core now takes 44.8 % of the output noise power at ss_1v62_85C and 46.0 % at tt_1v80_27C, against 35 % before. The largest single devices after M1 are the PMOS load (7.0 %), R1 (5.1 %) and the fold sink (2.9 %, with 1.9 % in each of its four degeneration resistors). Flicker noise is 2.4 % of the total.

The later attempts were made block by block on scratch copies and are recorded in full in the block notes: attempts 6 to 12 at the shaper (notes/shaper.md, section Noise: N = 2, the CR amplifier, the CR stage's gain against the output stage's, the followers, the third pole on a native capacitor) and eight at the charge amplifier's sink, load and bias (notes/csa.md, section "Attempts at the ENC row"). The merged channel gave the figures above. Before the fixture's leakage fixed the noise analysis, each attempt was read on the upper of its two solutions, so the block notes' figures lie 2 to 4 % above the channel's and their order stands.

| Attempt | Change | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C | Run |
|---|---|---|---|---|---|---|
| first cut | shaping time constants of 5.5 ns | 1920 e | 2186 e | 1673 e | 1781 e | signoff run of the first cut, schematic |
| 1 | time constants near 15 ns, output stage with a tee carrying the third pole | 2510 e | 2743 e | 2250 e | 2537 e | `signoff sim signoff/baofe.toml pulse noise` at the four corners, extracted core |
| 2 | tee replaced by a third follower and an active third pole, CR mirror degenerated, CSA and bias filters and mirrors made quiet | 1554 e | 1773 e | 1280 e | 1428 e | signoff run of that revision, extracted core |
| 3 | AC coupling made slower and the CR amplifier's offset cut, for the positive-hit rebound | 1543 e | 1762 e | 1291 e | 1415 e | `signoff sim signoff/baofe.toml noise` at the four corners, extracted core |
| 4 | C1 cut from 0.156 to 0.111 pF with R1 lengthened, output gain lowered to 3.3, time constants trimmed | 1359 e | 1536 e | 1134 e | 1282 e | signoff run of that revision, extracted core |
| 5, not adopted | C1 cut further to 6.85 um, R1 and Rin lengthened to match | 1354 e | 1541 e | 1109 e | 1247 e | `signoff sim` of pulse and noise on a scratch copy of the shaper, extracted core |
| shaper 6 to 12, CSA 1 to 8 | the attempts of the block notes, each on one block | | | | | block notes |
| adopted | N = 2 with C1 of two units, quieter CR amplifier with a thick-oxide second stage, native pole capacitors, stronger first follower, tracking sink, load and bias generators, lower CSA rest level, 100 pA of strip leakage in the fixture | 1194 e | 1345 e | 982 e | 1121 e | signoff run of the circuits of commit a150c9e |
| fast, hot rows | output device at the mirror's length and density, fold sink 4 % wider, vvg 8 mV higher (notes/shaper.md, "Output mirror in triode when hot") | 1178 e | 1328 e | 975 e | 1116 e | the run named above |

The locked row is met at the four corners. With fast transistors at 85 C it is missed by 52 e at 1.62 V and 22 e at 1.98 V, and after three recorded attempts that miss stands in `signoff/pending` (fast_hot:spec:enc_fast_hot). The input core alone gives 1002 e there, and its noise grows with temperature because M1 runs in weak inversion. The best attempt, 7 % more fold-sink current, read 1533 and 1502 e and left 12 uW of the power row. The revision's aim of 1300 e is missed at ss_1v62_85C by 28 e and stands in `signoff/pending` (enc_aim). The 1100 e stretch row is met only at ss_1v62_m20C. What limits each group is given with the budget: the fold sink and the load are held by their headroom at the two 1.62 V crossings (Records below), the stages after the CR network by the swing that cr_out has at ss_1v62_m20C and by INL at ff_1v98_m20C, and the third pole's move to a native capacitor behind a fourth follower cost 165 e at ss_1v62_85C (shaper attempt 10), so it was not adopted.

## Double hits and arming

out is fire while arm is high, held low only by the overload flag, so two hits each fire once when their CFD crossings are apart. Two 50 fC hits fire twice from 100 ns at tt_1v80_27C, ss_1v62_85C and ss_1v62_m20C and from 75 ns at ff_1v98_m20C (double-hit bench, 25 ns steps from 50 to 300 ns), against the own row of 125 ns, and no separation gives more pulses than hits. The one-pulse latch that the flag replaced fired twice only from 150 and 175 ns at tt_1v80_27C and ss_1v62_85C. A 1 pC hit still gives exactly one pulse at every corner. Where its hump lies against the flag is tabled in notes/cfd.md.

The arming comparator's first stage now runs two 20 uA tails into 20 kOhm loads. At 10 fC arm rises 8.9 to 12.2 ns after shaper_out minus avg crosses thr at the four corners, against the own row of 15 ns and 22.4 to 32.2 ns before, so arm leads out by 22.3 to 31.6 ns at the corners and by 23.6 to 28.6 ns over the 16 samples, against the aims of 20 and 18 ns. The cell draws 34 uA more, which takes the power row from 2.349 to 2.409 mW. ENC moved by under 0.1 % at every corner. The trip sigma over 16 samples rose from 1.13 to 1.24 mV, within the 1.4 mV asked. An arm that early came before the CFD's lobe had set its latch unfired in 6 of 16 samples, so the CFD now passes its decision to fire only once the latch has been seen unfired while arm is high (notes/cfd.md, "The faster arming comparator armed before the lobe").

## Mismatch

All at tt_1v80_27C over 16 fixed seeds, csa_core extracted, from the walk bench of the signoff run, which is the one run per sample (0, 1.5, 10, 20, 40, 70 and 100 fC): walk 0.37 to 2.51 ns, arm ahead of out at 10 fC 23.6 to 28.6 ns against the aim of 18 ns, arming delay 10.0 to 12.0 ns, exactly one pulse at each charge from 10 to 100 fC and none at 0 and 1.5 fC in every sample, and INL over those charges 0.18 to 0.36 %. The channel and pulse benches run no samples. The edges are read from 0.5 ns steps, so each timing figure is known to about 0.5 ns.

The arming trip points over the same 16 samples come from `signoff sim runs/runs.toml arming_trip --schematic --samples 16 --corner tt_1v80_27C` (in `make records`): rising 12.9 to 16.9 mV (sigma 1.24 mV), falling 9.1 to 13.0 mV (sigma 1.22 mV), hysteresis 3.7 to 3.9 mV, for a 15 mV thr. The budget asked for 1.4 mV of offset sigma or less. The faster first stage's smaller loads raised the sigma from 1.13 mV.

The review's run with a 3 mV source in series with one CFD input is `signoff sim runs/runs.toml cfd_offset --schematic --corner tt_1v80_27C` (in `make records`). It shifts the delayed-side input device's threshold by 3 mV of each sign, which equals a source in series with its gate. It gives 5.01 ns of walk at +3 mV (10 fC at 67.9 ns, 100 fC at 62.9 ns) and 3.51 ns at -3 mV (58.3 and 61.9 ns), with no pulse at 1.5 fC and one at every charge from 10 to 100 fC (schematic core). The walk per millivolt at 10 fC is therefore about 1.6 ns, against the plan's 1 ns, and a +3 mV offset, six times the budget's sigma, reaches the 5 ns row within the benches' 0.5 ns step (4.53 ns before the output stage was mended, with the 10 fC edge one step earlier).

## Crossings

`make crossings` runs each block's shortest bench (channel, pulse, noise, csa_loop, shaper_loop, pole_cv) once at the crossings of the specification's ranges, with runs/crossings.toml, which includes the locked limits and adds the corners: every crossing of 1.62 and 1.98 V with -20 and 85 C at tt, ss and ff that is not a corner of the signoff run, and four crossings of the passives against the transistors. The core is extracted. The figures are from `make crossings` on the circuits of commit 82e8cf7.

| Crossing | function | gain mV/fC | INL % | peaking ns | ENC e | CSA margin deg | shaper margin deg | pole C spread % |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -20 C (the CI corner) | met | 4.95 | 0.10 | 52.4 to 52.7 | 975 | 91.6 | 71.2 | 0.83 |
| ss, 1.98 V, -20 C | met | 5.10 | 0.19 | 51.8 to 51.9 | 946 | 89.4 | 72.7 | 0.58 |
| ss, 1.98 V, 85 C | met | 4.85 | 0.17 | 58.5 to 58.7 | 1298 | 87.2 | 70.8 | 0.70 |
| ff, 1.62 V, -20 C | met | 4.90 | 0.40 | 41.5 to 41.8 | 1137 | 89.5 | 65.0 | 0.75 |
| ff, 1.62 V, 85 C | met | 4.50 | 0.54 | 47.2 to 47.5 | **1552** | 86.9 | 61.4 | 0.90 |
| ff, 1.98 V, 85 C | met | 4.55 | 0.77 | 46.8 to 47.2 | **1522** | 86.0 | 61.5 | 0.64 |
| tt, 1.62 V, -20 C | met | 5.06 | 0.26 | 46.7 to 47.1 | 999 | 89.4 | 70.8 | 0.79 |
| tt, 1.62 V, 85 C | met | 4.76 | 0.26 | 52.9 to 53.3 | 1406 | 86.6 | 65.8 | 0.95 |
| tt, 1.98 V, -20 C | met | 5.17 | 0.27 | 46.3 to 46.5 | 1011 | 88.2 | 71.2 | 0.56 |
| tt, 1.98 V, 85 C | met | 4.85 | 0.35 | 52.5 to 52.6 | 1377 | 85.9 | 66.0 | 0.67 |
| ss, res and cap low, 1.62 V, -20 C | met | 5.17 | 0.41 | **38.9 to 39.2** | 1117 | 86.0 | 60.5 | 0.83 |
| ss, res and cap low, 1.62 V, 85 C | met | 4.83 | 0.42 | 44.3 to 44.5 | **1534** | 83.7 | 61.3 | 1.00 |
| ff, res and cap high, 1.98 V, -20 C | met | 4.91 | 0.22 | 55.5 to 55.8 | 977 | 91.9 | 71.1 | 0.54 |
| ff, res and cap high, 1.98 V, 85 C | met | 4.58 | 0.43 | **62.6 to 62.9** | 1317 | 89.3 | 71.1 | 0.64 |

The function column is the channel bench: no pulse at 0 and 1.5 fC and exactly one at 10 and 100 fC. It is met at all fourteen crossings, so the arming comparator keeps its threshold at ff, 1.62 V, 85 C, where an earlier cell armed on a 1.5 fC pulse (its rising trip was 6.6 mV there, and it is 14.6 mV with the faster first stage, Records below). The gain at ff, 1.62 V, 85 C holds the 4.25 mV/fC bound by 5.9 %. The output mirror is saturated at all twelve crossings of supply and temperature (Records below).

ENC misses 1500 e at three crossings, all at 85 C with the short time constants of res and cap low. The two with fast transistors are judged in CI by signoff/fast_hot.toml and stand in `signoff/pending` after three recorded attempts (Noise above). The third, ss with res and cap low at 1.62 V, 85 C, peaks at 44 ns and reads 1534 e. It stands in `signoff/pending` (crossing_enc) with no attempt of its own, and its cause is the one of the fast, hot corners.

The two peaking misses were expected by the plan: the passives against the transistors span more R times C than the 40 to 60 ns window allows, so peaking runs out at ss with res and cap low at -20 C and at ff with res and cap high at 85 C. In a CR-RC^3 the peaking moves by about a quarter of each time constant's relative change, and R1 C1 and Rf C3 are poly against MIM, so the passives alone span 1.48 to 1.50, the whole window. Three attempts are recorded: the third pole on a native capacitor behind a fourth follower cost 165 e at ss_1v62_85C, the same with C3 kept at a quarter gave 1530 e and 62.7 ns there (notes/shaper.md, attempt 10), and the native pole capacitors with the time constants centred moved the crossings only from 37.98 and 63.38 ns to 38.51 and 63.04 ns. A T network in Rin would need about 450 MHz of gain-bandwidth in the output stage (design review, finding 40). The row is therefore out of reach and stands in `signoff/pending` (crossing_peaking). The changes for the ENC rows at ff, 85 C moved the two crossings to 38.86 and 62.90 ns.

## Model

model/channel.va is fitted at each corner by the model bench (notes/model.md). In the signoff run its shaper peak agrees with the transistors' at 10, 50 and 100 fC within 1.20 % at tt_1v80_27C, 0.06 % at ss_1v62_85C, 0.23 % at ss_1v62_m20C and 1.52 % at ff_1v98_m20C, against the 3 % of the model_agreement row. Its ENC on 20 pF reads 1189, 1310, 961 and 1101 e, against 1178, 1328, 975 and 1116 e from the noise bench. The datasheet lists every parameter at every corner. The fitted zero lies 14 % short of the CSA's reset at ff_1v98_m20C (4 to 9 % at the other corners), which leaves a tail of under 1 % of the peak, as the undershoot row reads (0.16 % there).

The planted fault tests/faults/pole_zero_bank_missing.patch drops the second bank of Cpz. It fails the gain row (the pulse bench) and moves the zero that the model bench extracts. Both circuit faults of baofe.toml and the layout fault of csa_core.toml were caught in the signoff run.

The long records run through the model with `make model-records`, which fits the parameters with the model bench at tt_1v80_27C and ss_1v62_85C and then runs measure/records.py on them. Every figure below is from the model, with the parameters of the corner named.

| Record | tt_1v80_27C | ss_1v62_85C | Transistors, for comparison |
|---|---|---|---|
| gain over 0 to 100 fC in 1 fC steps | 5.08 mV/fC | 4.77 mV/fC | 4.99 and 4.74 mV/fC (pulse bench, six charges) |
| INL over 0 to 100 fC in 1 fC steps | 0.28 % | 0.20 % | 0.29 and 0.12 % (pulse bench, six charges) |
| gain 1 % below its value at 1 fC | at 114 fC | at 125 fC | |
| gain 5 % below | at 175 fC | at 191 fC | |
| gain 10 % below | at 215 fC | at 235 fC | |
| ENC on 5, 10, 20 and 40 pF | 713, 857, 1189, 1857 e | 821, 965, 1310, 2027 e | 1178 and 1328 e on 20 pF (noise bench) |
| output noise spectrum on 20 pF | build/records/model_tt_1v80_27C/records/spectrum.csv | the same for ss_1v62_85C | the transistors' .noise of the model bench; both are plotted in the datasheet |

The gain points beyond 100 fC are the model's alone, from its output limit fitted at 150 fC; the transistor channel is not run there in CI.

## Records

| Record | Run | Result |
|---|---|---|
| CPU time of one 2 us charge at ss_1v62_m20C | runs/charge_time.sp, `make records` | 9.0 s of analysis time with the core extracted, 4.7 s with the schematic core, while `make crossings` ran on four other cores |
| idle current of each block | runs/block_current.sp at tt_1v80_27C, `make records` | table under Blocks |
| headroom at the twelve crossings of 1.62 and 1.98 V with -20 and 85 C at tt, ss and ff | runs/headroom.sp, `make records`, schematic core | Vds minus Vdsat at rest and its least value over a 100 fC pulse. The least at rest is the fold sink's 60 mV at ff, 1.62 V, 85 C. The least over the pulse is the CSA's load cascode, 5 mV into triode at ff, 1.98 V, 85 C, and then the arming pair on avg, 38 mV at tt, 1.62 V, 85 C. The output mirror keeps 0.18 and 0.13 V at its worst crossing (ff, 1.98 V, 85 C). The input rests at 0.71 to 1.06 V at 1.62 V |
| headroom at ss, 1.62 V, -20 C | the same run | M1 0.87 and 0.85 V, fold sink 75 and 75 mV, NMOS cascode 68 and 63 mV, PMOS load 74 and 73 mV, load cascode 0.52 and 0.39 V, follower sink 0.55 V, CR amplifier's output device 0.63 and 0.20 V, output stage's pair 0.31 and 0.15 V, arming pairs 0.54 to 0.67 V at rest and 0.23 V (xin_avg) to 0.61 V at the peak, arming tails 0.27 V or more; vcr 1.0 mV below the input |
| headroom at ff, 1.62 V, 85 C | the same run | M1 0.90 and 0.88 V, fold sink 60 and 60 mV, NMOS cascode 0.34 and 0.34 V, PMOS load 65 and 62 mV, load cascode 0.23 V and 70 mV, CR amplifier's output device 0.96 and 0.59 V, output mirror 0.22 and 0.18 V, arming pairs 0.28 to 0.54 V at rest and 51 mV (xin_avg) to 0.50 V at the peak, arming tails 0.40 V or more |
| arming trip at ff, 1.62 V, 85 C | runs/arming_trip.sp, `make records` | rising 14.6 mV, falling 10.4 mV, hysteresis 4.1 mV, stuck timeout 2.0 us |
| input capacitance of the drawn core | benches/core_input.sp in `signoff run signoff/csa_core.toml` | 1.98 to 2.16 pF over the corners, extracted |

The CSA's load cascode reaches triode at the peak of 100 fC at ff, 1.98 V, 85 C, as it did before the output stage was mended (8 mV then), and stands in `signoff/pending` (headroom_load_cascode). INL there is 0.77 % (fast_hot row). Every other listed device keeps 38 mV or more over its Vdsat at rest and at the peak at all twelve crossings. The arming pair on avg keeps only 38 and 45 mV at the peak at tt and ss, 1.62 V, 85 C, short of the review's 50 mV, as it did before (`signoff/pending`, headroom_arming_avg).
