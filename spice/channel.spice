.subckt channel in thr iref shaper_out out vdd vss

xbias iref vcr ib_csa ib_sh ib_cfd ib_arm vdd vss bias
xcore in in fold csa_out csa_ls vgf vdd vss csa_core
xcsa fold csa_out csa_ls vgf vcr ib_csa vdd vss csa
xshaper csa_out csa_ls vgf vcr shaper_out ib_sh vdd vss shaper
xcfd shaper_out avg arm fire ib_cfd vdd vss cfd
xarming csa_out shaper_out avg thr fire arm out ib_arm vdd vss arming

* estimated wire loads between blocks
cwcsa csa_out vss 20f
cwsh shaper_out vss 40f
cwavg avg vss 20f
cwarm arm vss 10f
cwfire fire vss 10f

.ends channel
