# Baofe

Baofe is one readout channel of a 128-channel GEM tracking and trigger chip on SKY130A. A negative charge from a 20 pF strip is integrated by a charge amplifier, shaped by a CR-RC^3 filter with 50 ns peaking, and turned into a timing pulse by a constant-fraction discriminator that a leading-edge arming comparator enables. Every block is a hand-written SPICE subcircuit of kit devices, simulated in ngspice.

```
 strip 20 pF, injection --+-- in --[csa_core: M1, Cf, Mf]--[csa: folded cascode]-- csa_out, csa_ls
                                                                                     |
          [shaper: CR stage (2 Cpz, 2 Mpz into a virtual ground at vcr), two RC poles, output stage with the third] -- shaper_out
                                                                                     |
              [cfd: slow average, 0.5 attenuator, RC delay, coupled preamp, latch gated by arm] -- fire
              [arming: (shaper_out - average) against thr, hysteresis; out = arm AND fire] -- out
 iref 10 uA --[bias: one 10 uA sink a block, replica of M1 for vcr]
```

## Results

Every figure below is from the schematic (no layout is extracted yet, and the model is not built), made by `signoff run signoff/baofe.toml` in `make test` on this revision. Rows not met stand in `signoff/pending`.

| Row | Limit | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C | Status |
|---|---|---|---|---|---|---|
| function (one pulse at 10 and 100 fC, none at 0 and 1.5 fC) | 1 | 1 | 1 | 1 | 1 | met |
| ENC on 20 pF | 1500 e or less | 1920 e | 2186 e | 1673 e | 1781 e | missed |
| gain | 4.25 to 5.75 mV/fC | 4.76 | 4.50 | 4.57 | 4.86 | met |
| INL, 0 to 100 fC | 1 % or less | 0.25 % | 0.28 % | 0.13 % | 0.34 % | met |
| peaking time, 10 to 100 fC | 40 to 60 ns | 54.7 to 56.8 ns | 65.8 to 67.0 ns | 55.6 to 57.8 ns | 45.5 to 48.1 ns | missed at ss_1v62_85C |
| walk, 10 to 100 fC | 5 ns or less | 0.58 ns | 1.17 ns | 0.76 ns | 0.76 ns | met |
| walk over 16 mismatch samples | 5 ns or less | 0.49 to 1.54 ns | | | | met |
| power | 2.5 mW or less | 2.30 mW | | | | met |
| CSA loop phase margin | 60 deg or more | 89.1 | 88.2 | 88.6 | 90.9 | met |
| shaper loops, least phase margin | 60 deg or more | 33.8 | 36.6 | 40.7 | 30.2 | missed |
| pole capacitance over a 0.3 V fall (own row) | 2 % or less | | | 2.46 % | 0.65 % | missed at ss_1v62_m20C |
| model against transistors | 3 % or less | | | | | not built |
| ENC, stretch | 1100 e or less | 1920 e | 2186 e | 1673 e | 1781 e | missed (stretch) |
| walk, stretch | 2 ns or less | 0.58 ns | 1.17 ns | 0.76 ns | 0.76 ns | met (stretch) |

## Use

The project needs ngspice 45, the SKY130A kit under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off command. Only a final line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Simulate the channel at the typical corner:

    make sim

Run the tests (measurement tests, then `signoff run` on every configuration in `signoff/`, then the pending list). This is what CI runs:

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and `channel`, which only wires them |
| benches/ | ngspice decks that signoff runs, and the shared fixture of strip, injection and loads |
| measure/ | measurements of the benches (Python, run as signoff post scripts) |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| runs/ | decks of recorded design runs, outside CI |
| tests/ | tests of the measurements, with their cases |
| doc/ | design review, design notes and datasheet |
