headroom of the channel at rest: vds minus vdsat of the charge amplifier's devices and the arming threshold pair
.include ../benches/fixture.spice

.control
set num_threads=1
op
let m1_margin_v = @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8[vdsat]
let sink_margin_v = @m.xdut.xcsa.xmsk.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcsa.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin_v = @m.xdut.xcsa.xmcas.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcsa.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
let load_margin_v = @m.xdut.xcsa.xmld.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcsa.xmld.msky130_fd_pr__pfet_01v8[vdsat]
let load_cascode_margin_v = @m.xdut.xcsa.xmlc.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcsa.xmlc.msky130_fd_pr__pfet_01v8[vdsat]
let follower_margin_v = @m.xdut.xcsa.xmls.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xcsa.xmls.msky130_fd_pr__nfet_03v3_nvt[vdsat]
let follower_sink_margin_v = @m.xdut.xcsa.xmlk.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcsa.xmlk.msky130_fd_pr__nfet_01v8[vdsat]
let replica_sink_margin_v = @m.xdut.xcsa.xmgs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcsa.xmgs.msky130_fd_pr__nfet_01v8[vdsat]
let thr_pair_margin_v = @m.xdut.xarming.xin_thr.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xarming.xin_thr.msky130_fd_pr__pfet_01v8[vdsat]
let vss_pair_margin_v = @m.xdut.xarming.xin_vss.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xarming.xin_vss.msky130_fd_pr__pfet_01v8[vdsat]
let in_v = v(in)
let csa_out_v = v(xdut.csa_out)
let vcr_offset_mv = (v(xdut.vcr) - v(in))*1e3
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
echo "thr_pair_margin_v = $&thr_pair_margin_v"
echo "vss_pair_margin_v = $&vss_pair_margin_v"
.endc
.end
