* the channel with its bench: strip, injection, reference, threshold and loads
.include ../spice/channel.spice
.param amp=0 tedge=100n

xdut in thr iref shaper_out out vdd vss channel
vdd vdd 0 {vdd}
vss vss 0 0

* gem strip
cstrip in vss 20p

* step with a 50 ohm source and 1 ns edges into a kit mim, so charge = integral of i(vinj)
vinj step 0 dc 0 ac 1 pwl(0 0 {tedge} 0 {tedge+1n} {-amp})
rinj step inj 50
xcinj inj in sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* bench marker of the injection edge, connected to nothing
vedge edge 0 pwl(0 0 {tedge} 0 {tedge+1n} 1)

* reference current from vdd, so that its power is in i(vdd)
iref vdd iref 10u

* arming threshold, a dac-like source of 10 kohm
vthr thrsrc vss 15m
rthr thrsrc thr 10k

* test pad and next-stage loads
cpad shaper_out vss 0.5p
cout out vss 20f
