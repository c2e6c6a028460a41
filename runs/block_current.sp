idle supply current of each block of the channel
.include ../spice/channel.spice

* the channel's wiring, with each block on its own supply node, so that each current is read alone
.subckt channel_split in thr iref shaper_out out vdd vss
vbias vdd vdd_bias 0
vcore vdd vdd_core 0
vcsa vdd vdd_csa 0
vshaper vdd vdd_shaper 0
vcfd vdd vdd_cfd 0
varming vdd vdd_arming 0
xbias iref vcr ib_csa ib_sh ib_cfd ib_arm vdd_bias vss bias
xcore in in fold csa_out csa_ls vgf vdd_core vss csa_core
xcsa fold csa_out csa_ls vgf vcr ib_csa vdd_csa vss csa
xshaper csa_out csa_ls vgf vcr shaper_out ib_sh vdd_shaper vss shaper
xcfd shaper_out avg arm fire ib_cfd vdd_cfd vss cfd
xarming csa_out shaper_out avg thr fire arm out ib_arm vdd_arming vss arming
cwcsa csa_out vss 20f
cwsh shaper_out vss 40f
cwavg avg vss 20f
cwarm arm vss 10f
cwfire fire vss 10f
.ends channel_split

* idle bench: strip with its leakage, reference, threshold and loads
xdut in thr iref shaper_out out vdd vss channel_split
vss vss 0 0
vdd vdd 0 dc {vdd}
cstrip in vss 20p
ileak in vss dc 100p
iref vdd iref dc 10u
vthr thrsrc vss 15m
rthr thrsrc thr 10k
cpad shaper_out vss 0.5p
cout out vss 20f
.save i(vdd) i(v.xdut.vbias) i(v.xdut.vcore) i(v.xdut.vcsa) i(v.xdut.vshaper) i(v.xdut.vcfd) i(v.xdut.varming)

.control
set num_threads=1
* a transient, since a failed operating point would pass silently
tran 1n 1u 0 5n
* one vector a block, so that a failed meas prints nothing rather than the last block's value
foreach block bias core csa shaper cfd arming
  meas tran {$block}_a avg i(v.xdut.v{$block}) from=0.5u to=1u
  print {$block}_a
end
meas tran total avg i(vdd) from=0.5u to=1u
let total_ua = -total*1e6
echo "total_ua = $&total_ua"
.endc
.end
