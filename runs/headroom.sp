headroom of the charge amplifier: vds minus vdsat of m1, fold sink, cascode and load
.include ../spice/csa_core.spice
.include ../spice/csa.spice
vdd vdd 0 {vdd}
vss vss 0 0
iib ib vss 10u
vtie fb in 0
cstrip in vss 20p
xdut in fb csa_out csa_ls vgf ib vdd vss csa
* shaper load, cpz into a virtual ground at the replica level
cpz csa_out vcr 1.2p
xrep vcr vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
irep vcr vss 6u

.control
set num_threads=1
op
let m1_margin_v = @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8[vdsat]
let sink_margin_v = @m.xdut.xmsk.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin_v = @m.xdut.xmcas.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
let load_margin_v = @m.xdut.xmld.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmld.msky130_fd_pr__pfet_01v8[vdsat]
let load_cascode_margin_v = @m.xdut.xmlc.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmlc.msky130_fd_pr__pfet_01v8[vdsat]
let in_v = v(in)
let csa_out_v = v(csa_out)
echo "in_v = $&in_v"
echo "csa_out_v = $&csa_out_v"
echo "m1_margin_v = $&m1_margin_v"
echo "sink_margin_v = $&sink_margin_v"
echo "cascode_margin_v = $&cascode_margin_v"
echo "load_margin_v = $&load_margin_v"
echo "load_cascode_margin_v = $&load_cascode_margin_v"
.endc
.end
