# Model

model/channel.va describes the channel as the chain that the transistors build: an integrator on 1/gain_csa with the reset pole tau_reset and the rise tau_rise, the pole-zero network and CR pole, the CR amplifier's closed loop as a second-order section, the coupling to the pole level, three equal RC poles and a fourth-order soft limit at the output. Each stage is one node whose equation is written out with `ddt`, so the file reads as the transfer function does. OpenVAF compiles it (`make model`), and ngspice loads the result with `pre_osdi`.

The model bench (measure/model.py) runs one ngspice deck on the transistor channel at the corner in hand, with the kit header and netlist that signoff supplies: .noise of shaper_out at 20 and 10 pF, AC runs at both strips, and transients at 10, 25, 50, 100 and 150 fC. It fits the parameters, writes them to model_parameters.txt in its run folder, drives the model with each transistor run's own injection current, and prints the parameters, the peaks and peak_error_pct.

## Fits

| Parameter | From |
|---|---|
| tau_zero, tau_ac | shaper_out over csa_out below 1 MHz (AC), with one lag for the poles above |
| c_in | the CSA's rise at 20 and 10 pF (AC): the rise is in proportion to the strip plus c_in |
| gain_csa, tau_reset, tau_rise | csa_out against the charge current of the 25 fC run, least squares, the gain then set to the simulated peak |
| gain_shaper, tau_cr, tau_rc, f_amp, q_amp | shaper_out against the csa_out of the 25 fC run, the same way |
| noise terms | .noise of shaper_out at both strips, fitted through the model's own transfer with each point weighted by its share of the output noise |
| swing_shaper | the shaper's peak at 150 fC against its linear response to the same csa_out |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| A CR-RC^3 of real poles fitted to the shaper's AC transfer left 0.2 to 0.6 of log error, and its pulse came out 10 to 24 % low | the CR stage peaks by a factor of about two near 25 MHz in the channel (its amplifier's closed loop, Q near 0.8), which real poles cannot follow | the CR amplifier's closed loop is a second-order section of the model, and the shaper's gain and poles are fitted to its own pulse response rather than to its AC transfer, which above 10 MHz carries the followers' excess phase |
| The low-frequency fit returned a coupling time constant of 44 ns at ss_1v62_m20C | the coupling pole and the lag of the fast poles trade places in that fit, with the gain scaled to match | the longer of the two is taken as the coupling |
| The peaks missed at ff_1v98_m20C: with the CSA from its AC transfer and the shaper fitted at 25 fC, +3.1 % (and -2.4 % at ss_1v62_85C); with the shaper fitted at 2 fC, +5.7 %; with both blocks fitted to their pulses at 2 fC, +2.9 %; with both at 25 fC, +3.5 % | Mf and Mpz conduct more as the stored charge grows, so each block alone is nonlinear from a few fC on (csa_out 4 % above linear at 100 fC, the shaper below it) while the chain stays nearly linear, and a least-squares shape fit misses the peak by about 0.5 %; the channel's own gain at ff_1v98_m20C also falls from 5.31 mV/fC at 2 fC to 5.09 at 100 fC | both blocks are fitted from the same 25 fC run, each with its gain then set to the simulated peak; the worst error over the four corners is 1.37 % (scratch runs of the bench's extraction on the data of the four corners, then `signoff sim signoff/baofe.toml model` at each corner) |
| After the noise revision the model's peak at 10 fC was 3.43 % below the transistors' at ff_1v98_m20C (`signoff sim signoff/baofe.toml model`, csa_core extracted), though each block met its own 25 fC peak | the CSA rises more slowly with twice the pole-zero capacitance on csa_out (12 ns fitted at ff_1v98_m20C) and no longer with one clean pole, so the product of the two fitted blocks fell 2.8 % short of the channel's peak at the fit charge | the whole model is calibrated on the same 25 fC run: the shaper's gain takes up the product's error with the limit out of the way, and the limit is then fitted on the whole model at 150 fC; the bench prints the correction as cascade_gain_correction_pct, and the error is 1.32 % at ff_1v98_m20C and 0.70 % at tt_1v80_27C |
| The model's white output noise stayed flat to 10 GHz | ngspice's noise analysis of the compiled model does not filter a noise source on a node whose only equation is its own (a node with `ddt` and no tie to the input) | the later stages' noise enters the last RC pole, which the signal drives |
| A series noise source written as a noisy node differentiated into the integrator gave no output noise | the same cause | the series noise is written as a current at the integrator with the power law of its capacitance, `flicker_noise` with exponents -1 and -2 |
| The model's ENC read 5 % low | the shaper's stages after the CR network add noise at low frequency and above 30 MHz that no input-referred term follows | output terms (1/f and white at the last pole) are fitted with the input terms; the model's ENC then reads within 1 to 4 % of the noise bench |
| `make model-records` stopped at its first sweep with "Could not find include file" once the decks had moved into model/ | the records name their folder relative to the project (build/records/...), the card's include was written with that relative path, and ngspice runs each deck from inside that folder; the model bench was not touched because signoff hands it an absolute run folder | the card and injection files are included by absolute path; a test runs the compiled model from a folder named relative to another working folder, and failed before the fix |
