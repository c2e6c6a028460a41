headroom of the charge amplifier: vds minus vdsat of m1, fold sink, cascode and load
.include ../spice/csa_core.spice
.include ../spice/csa.spice
.include ../spice/bias.spice
.include ../spice/shaper.spice
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xbias iref vcr ib_csa ib_sh ib_cfd ib_arm vdd vss bias
cstrip in vss 20p
xcore in in fold csa_out csa_ls vgf vdd vss csa_core
xcsa fold csa_out csa_ls vgf vcr ib_csa vdd vss csa
* the shaper as the load
xshaper csa_out csa_ls vgf vcr shaper_out ib_sh vdd vss shaper
cpad shaper_out vss 0.5p

.control
set num_threads=1
op
let m1_margin_v = @m.xcore.xm1.msky130_fd_pr__pfet_01v8[vds] - @m.xcore.xm1.msky130_fd_pr__pfet_01v8[vdsat]
let sink_margin_v = @m.xcsa.xmsk.msky130_fd_pr__nfet_01v8[vds] - @m.xcsa.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin_v = @m.xcsa.xmcas.msky130_fd_pr__nfet_01v8[vds] - @m.xcsa.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
let load_margin_v = @m.xcsa.xmld.msky130_fd_pr__pfet_01v8[vds] - @m.xcsa.xmld.msky130_fd_pr__pfet_01v8[vdsat]
let load_cascode_margin_v = @m.xcsa.xmlc.msky130_fd_pr__pfet_01v8[vds] - @m.xcsa.xmlc.msky130_fd_pr__pfet_01v8[vdsat]
let follower_margin_v = @m.xcsa.xmls.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xcsa.xmls.msky130_fd_pr__nfet_03v3_nvt[vdsat]
let follower_sink_margin_v = @m.xcsa.xmlk.msky130_fd_pr__nfet_01v8[vds] - @m.xcsa.xmlk.msky130_fd_pr__nfet_01v8[vdsat]
let replica_sink_margin_v = @m.xcsa.xmgs.msky130_fd_pr__nfet_01v8[vds] - @m.xcsa.xmgs.msky130_fd_pr__nfet_01v8[vdsat]
let in_v = v(in)
let csa_out_v = v(csa_out)
let vcr_offset_mv = (v(vcr) - v(in))*1e3
echo "in_v = $&in_v"
echo "csa_out_v = $&csa_out_v"
echo "vcr_offset_mv = $&vcr_offset_mv"
echo "m1_margin_v = $&m1_margin_v"
echo "sink_margin_v = $&sink_margin_v"
echo "cascode_margin_v = $&cascode_margin_v"
echo "load_margin_v = $&load_margin_v"
echo "load_cascode_margin_v = $&load_cascode_margin_v"
echo "follower_margin_v = $&follower_margin_v"
echo "follower_sink_margin_v = $&follower_sink_margin_v"
echo "replica_sink_margin_v = $&replica_sink_margin_v"
.endc
.end
