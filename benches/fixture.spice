* the channel with its bench: strip, injection, reference, threshold and loads
.include ../spice/channel.spice
.param amp=0 tedge=100n amp2=0 tedge2=1 ileak=100p ramp=0

xdut in thr iref shaper_out out vdd vss channel
vss vss 0 0

* supply, ramped from zero over 5 us where ramp = 1
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 5u {vdd})

* gem strip, with its leakage drawn out of the input
* the strip always leaks a little. at zero current mf rests at exactly zero vds, where the kit's
* model takes its small-signal stamp in either orientation by the sign of a rounding residue, and
* .ac and .noise then move by up to 5 % with the solver's pivot order. 100 pA sets the orientation.
cstrip in vss 20p
ileak in vss dc {ileak}

* steps with a 50 ohm source and 1 ns edges into a kit mim, so charge = integral of i(vinj)
vinj step 0 dc 0 ac 1 pwl(0 0 {tedge} 0 {tedge+1n} {-amp} {tedge2} {-amp} {tedge2+1n} {-amp-amp2})
rinj step inj 50
xcinj inj in sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* bench markers of the injection edges, connected to nothing
vedge edge 0 pwl(0 0 {tedge} 0 {tedge+1n} 1)
vedge2 edge2 0 pwl(0 0 {tedge2} 0 {tedge2+1n} 1)

* reference current from vdd, so that its power is in i(vdd); it ramps with the supply
iref vdd iref dc 10u pwl(0 {10u*(1-ramp)} 5u 10u)

* arming threshold, a dac-like source of 10 kohm
vthr thrsrc vss 15m
rthr thrsrc thr 10k

* test pad and next-stage loads
cpad shaper_out vss 0.5p
cout out vss 20f
