arming trip points: shaper_out ramped slowly against a fixed baseline average
.include ../spice/bias.spice
.include ../spice/arming.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xbias iref vcr ib_csa ib_sh ib_cfd ib_arm vdd vss bias
vcsa vdd ib_csa 0
vsh vdd ib_sh 0
vcfd vdd ib_cfd 0

xdut csa_out shaper_out avg thr fire arm out ib_arm vdd vss arming

* csa_out at a rest level, well below the overload flag's trip
vcore csa_out vss 1.1

* rising trip on a 2 mV/us ramp, which also runs into the stuck timer, and falling trip on a 10 mV/us ramp
* from 20 mV that ends 1.6 us after arming, before the timer does at every corner (2.0 us at ff, 1.62 V, 85 C)
* the comparator's delay on the falling ramp costs a few tenths of a millivolt
vavg avg vss 0.5
vsig shaper_out vss pwl(0 0.5 2u 0.505 12u 0.525 12.1u 0.5 15u 0.5 15.1u 0.52 15.2u 0.52 16.7u 0.505 18.5u 0.505)
vthr thrsrc vss 15m
rthr thrsrc thr 10k
vfire fire vss 0
carm arm vss 10f
cout out vss 20f

.control
set num_threads=1
op
let thr_margin_v = @m.xdut.xin_thr.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xin_thr.msky130_fd_pr__pfet_01v8[vdsat]
let vss_margin_v = @m.xdut.xin_vss.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xin_vss.msky130_fd_pr__pfet_01v8[vdsat]
echo "thr_pair_margin_v = $&thr_margin_v"
echo "vss_pair_margin_v = $&vss_margin_v"

tran 10n 18.5u 0 10n
let half = v(vdd)[0]/2
let diff = v(shaper_out) - v(avg)
meas tran rise_at when v(arm)=$&half rise=1
meas tran stuck_at when v(arm)=$&half fall=1
meas tran fall_at when v(arm)=$&half fall=last
meas tran trip_rise find diff at=rise_at
meas tran trip_fall find diff at=fall_at
let rise_mv = trip_rise*1e3
let fall_mv = trip_fall*1e3
let hysteresis = rise_mv - fall_mv
let timeout = (stuck_at - rise_at)*1e6
echo "trip_rise_mv = $&rise_mv"
echo "trip_fall_mv = $&fall_mv"
echo "hysteresis_mv = $&hysteresis"
echo "stuck_timeout_us = $&timeout"
.endc
.end
