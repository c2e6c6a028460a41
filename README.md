# Baofe

Baofe is one readout channel of a 128-channel GEM tracking and trigger chip on SKY130A. A negative charge from a 20 pF strip is integrated by a charge amplifier, shaped by a CR-RC^3 filter with 50 ns peaking, and turned into a timing pulse by a constant-fraction discriminator that a leading-edge arming comparator enables. Every block is a hand-written SPICE subcircuit of kit devices, simulated in ngspice.

```
 strip 20 pF, injection --+-- in --[csa_core: M1, Cf, Mf (drawn)]--[csa: folded cascode, native follower]-- csa_out, csa_ls, vgf
                                                                                     |
   [shaper: CR stage (Cpz = Cf, Mpz = Mf into a virtual ground at vcr, R1 C1), coupled to 0.75 vdd,
            three followers, two RC poles, output stage with Rf C3 as the third pole] -- shaper_out
                                                                                     |
              [cfd: average gated by arm, 0.5 divider, RC delay, coupled preamp, latch gated by arm] -- fire
              [arming: (shaper_out - average) against thr, hysteresis, stuck timer; out = arm AND fire] -- out
 iref 10 uA --[bias: one 10 uA sink a block, replica of M1 for vcr]
```

## Results

Every figure below comes from `signoff run signoff/baofe.toml` in `make test` on this revision, with csa_core drawn and extracted (capacitance only) and every other block simulated from its schematic. The model is not built. Rows not met, and parts not built, stand in `signoff/pending`; the drawn core's own checks are in `signoff/csa_core.toml`.

| Row | Limit | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C | Status |
|---|---|---|---|---|---|---|
| function (one pulse at 10 and 100 fC, none at 0 and 1.5 fC) | 1 | 1 | 1 | 1 | 1 | met |
| ENC on 20 pF | 1500 e or less | 1359 e | 1536 e | 1134 e | 1282 e | missed at ss_1v62_85C |
| gain | 4.25 to 5.75 mV/fC | 5.05 | 4.83 | 4.97 | 5.10 | met |
| INL, 0 to 100 fC | 1 % or less | 0.48 % | 0.13 % | 0.25 % | 0.77 % | met |
| peaking time, 10 to 100 fC | 40 to 60 ns | 47.7 to 49.1 ns | 58.7 to 59.8 ns | 52.2 to 52.8 ns | 40.1 to 40.7 ns | met |
| walk, 10 to 100 fC | 5 ns or less | 0.50 ns | 0.59 ns | 0.54 ns | 0.59 ns | met |
| walk over 16 mismatch samples | 5 ns or less | 0.01 to 2.96 ns | | | | met |
| power | 2.5 mW or less | 2.36 mW | | | | met |
| CSA loop phase margin | 60 deg or more | 91.2 | 92.5 | 93.8 | 90.7 | met |
| shaper loops, least phase margin | 60 deg or more | 67.1 | 70.1 | 69.2 | 64.0 | met |
| model against transistors | 3 % or less | | | | | not built |
| ENC, stretch | 1100 e or less | 1359 e | 1536 e | 1134 e | 1282 e | missed (stretch) |
| walk, stretch | 2 ns or less | 0.50 ns | 0.59 ns | 0.54 ns | 0.59 ns | met (stretch) |
| own: pole capacitance over its swing | 2 % or less | | | 1.77 % | 1.04 % | met |
| own: undershoot after the peak, 10 and 100 fC | 5 % or less | 1.06 % | 1.10 % | 1.27 % | 0.76 % | met |
| own: 10 fC with 100 nA leakage fires once | 1 | 1 | 1 | 1 | 1 | met |
| own: gain change with 100 nA leakage | -10 to 10 % | 0.8 % | 2.2 % | 2.0 % | -0.9 % | met |
| own: 10 fC 5 us after 1 pC fires once | 1 | 1 | 1 | 1 | 1 | met |
| own: positive 100 fC never fires | 1 | 1 | 1 | 1 | 1 | met |
| own: start-up from a 5 us supply ramp | 1 | 1 | 1 | 1 | 1 | met |
| own: arm ahead of out at 10 fC | 5 ns or more | 13.4 ns | 15.8 ns | 15.0 ns | 11.1 ns | met |
| own: arm ahead of out, 16 mismatch samples | 5 ns or more | 10.5 to 18.7 ns | | | | met |
| own: function, 16 mismatch samples | 1 | 1 in every sample | | | | met |
| own: INL, 16 mismatch samples | 1 % or less | 0.29 to 0.62 % | | | | met |
| csa_core: DRC, LVS, extraction | zero errors, match | met | | | | met |
| csa_core: input capacitance, extracted | 1.5 to 2.5 pF | 2.06 pF | 1.98 pF | 2.11 pF | 2.16 pF | met |

The crossings of the specification's ranges (`make crossings`) and the recorded runs (`make records`) are in doc/design_notes.md, with the failures of each block in doc/notes/. The drawn core is pictured in doc/csa_core_layout.png, which `make plots` makes from layout/csa_core.py.

## Use

The project needs ngspice 45, the SKY130A kit under `$PDK_ROOT`, Python 3 with venv, KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen, and `signoff`, the project's sign-off command. Only a final line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Simulate the channel at the typical corner:

    make sim

Run the tests (measurement tests, the drawn core built from its script, then `signoff run` on every configuration in `signoff/`, then the pending list). This is what CI runs:

    make test

Recorded runs outside CI: `make records` (CPU time of one charge, headroom, noise shares, arming trip points over mismatch, the CFD offset run) and `make crossings` (each block's shortest bench at the crossings of the specification's ranges). `make plots` redraws doc/csa_core_layout.png from the layout script.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and `channel`, which only wires them |
| layout/ | the klayout.db script that draws csa_core |
| benches/ | ngspice decks that signoff runs, and the shared fixture of strip, injection and loads |
| measure/ | measurements of the benches (Python, run as signoff post scripts) |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| runs/ | decks of recorded design runs, outside CI |
| tests/ | tests of the measurements, with their cases |
| doc/ | design review, design notes, block notes and the layout picture |
