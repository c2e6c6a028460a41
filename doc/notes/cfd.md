# Discriminator and arming design notes

These notes record the failures met while sizing the constant-fraction discriminator (cfd) and the arming comparator (arming), and what was changed. Every figure is from the schematic, simulated with ngspice through `signoff sim` on a scratch configuration, with an ideal CR-RC^3 pulse (tau = 16.5 ns, 5 mV/fC) through 1 kOhm and 0.5 pF driving shaper_out. Those scratch decks were not kept in the repository, so the figures here are a record of the sizing, not of a run that can be repeated from it.

## An lvt pfet input pair cannot meet the offset budget

The kit gives a threshold matching constant of 10.9 mV um for pfet_01v8_lvt against 3.36 mV um for nfet_01v8. A pair sigma of 0.5 mV would need about 950 um2 per lvt device, which is several picofarads of gate on the delay line and the attenuator. The comparator inputs are therefore ac coupled (MIM capacitors, 334 kOhm to a local 0.94 to 1.0 V reference, 0.7 us) into an nfet_01v8 pair of 120 um2 each. The pair then rests near 1 V at every corner and every baseline, so the 0.5 to 0.8 V input range no longer reaches the comparator. The attenuation f is set by the capacitive divider on the attenuated side.

## Gate capacitance of the input pair moved the crossing

With 2 pF coupling on the delayed side and 0.8 pF of MIM on the attenuated side, the zero crossing at the gates moved 1.5 ns between 10 and 100 fC. Shrinking the pair to W = 4 um, L = 0.3 um in a scratch copy cut that to 0.24 ns, so the nonlinear gate and Miller charge of the pair was the cause. The two gates now see the same total capacitance (1.5 pF coupling on the delayed side, 0.75 pF plus 0.75 pF on the attenuated side). The crossing at the gates still moves by about 0.5 ns.

## Slow regeneration in the hysteretic stage

After two resistor-loaded stages (gain about 42), the diode and cross-coupled latch needed 5 ns to flip at 10 fC and 2.5 ns at 100 fC, which alone gave 2.5 ns of walk. A third resistor-loaded stage was added (gain about 200 in all), and the latch became small lvt devices (L = 0.5 um, cross-coupled ratio 1.5) on a 20 uA tail. Its hysteresis divided by the preamp gain is well under 1 mV.

## Holding the latch at arm kicked the inputs

Switching the latch tail off and pulling one latch node low while arm was low moved the crossing at the gates by up to 3 ns, depending on when arm rose. The step at release reached the coupled gates backwards through the stages. The hold now acts on the output (a NAND of the latch output and arm), and the latch runs freely. The lobe sets it unfired before arm rises, so fire still rises once, at the crossing.

## Arming was slow and its threshold high

The first arming latch (nfet loads of 90 um2, cross-coupled ratio 1.2 to 1.5) held a hysteresis of 28 mV and at 10 fC did not arm until the CFD had already crossed. The large lvt signal pair also slews its common source through its own gate capacitance on a 10 uA tail. The pair tails are now 20 uA with 25 kOhm loads, the latch is small, its cross-coupled ratio is 1.07, and the threshold pair is sized so that its transconductance matches the signal pair. The trip points are 18.5 mV rising and 12.7 mV falling for a 15 mV thr at tt. Arm still rises 37 ns after the pulse start at 10 fC, about 13 ns before fire.

## Poly resistor sheet value

res_high_po is near 325 Ohm per square in the kit models, not 1 kOhm, so the 5 us baseline average takes 1.3 MOhm in four 360 um segments into 3.9 pF.
