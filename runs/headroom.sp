headroom of the channel: vds minus vdsat at rest and over a 100 fC pulse
.include ../benches/fixture.spice

.control
set num_threads=1

* label:instance below xdut; the shaper and arming names follow those cells
set devices = ( m1:xcore.xm1.msky130_fd_pr__pfet_01v8
+ sink:xcsa.xmsk.msky130_fd_pr__nfet_01v8
+ cascode:xcsa.xmcas.msky130_fd_pr__nfet_01v8_lvt
+ load:xcsa.xmld.msky130_fd_pr__pfet_01v8
+ load_cascode:xcsa.xmlc.msky130_fd_pr__pfet_01v8
+ follower:xcsa.xmls.msky130_fd_pr__nfet_03v3_nvt
+ follower_sink:xcsa.xmlk.msky130_fd_pr__nfet_01v8
+ cr_sink:xshaper.xa0s.msky130_fd_pr__nfet_g5v0d10v5
+ cr_source:xshaper.xps0.msky130_fd_pr__pfet_01v8
+ out_tail:xshaper.xto.msky130_fd_pr__nfet_01v8
+ out_pair:xshaper.xaop.msky130_fd_pr__nfet_01v8_lvt
+ out_diode:xshaper.xaod.msky130_fd_pr__pfet_01v8_lvt
+ out_mirror:xshaper.xaoo.msky130_fd_pr__pfet_01v8_lvt
+ out_source:xshaper.xaos.msky130_fd_pr__pfet_01v8_lvt
+ out_sink:xshaper.xaok.msky130_fd_pr__nfet_01v8
+ arm_tail_s:xarming.xtail_s.msky130_fd_pr__pfet_01v8_lvt
+ arm_tail_t:xarming.xtail_t.msky130_fd_pr__pfet_01v8_lvt
+ arm_shaper:xarming.xin_s.msky130_fd_pr__pfet_01v8_lvt
+ arm_avg:xarming.xin_avg.msky130_fd_pr__pfet_01v8_lvt
+ arm_thr:xarming.xin_thr.msky130_fd_pr__pfet_01v8
+ arm_vss:xarming.xin_vss.msky130_fd_pr__pfet_01v8 )

* injection capacitance as simulated, as the pulse bench takes it
alterparam amp = 0.1
reset
tran 0.5n 400n 0 0.5n
meas tran cal_q integ i(vinj) from=0 to=400n
let cinj = cal_q/0.1
set cinj_f = $&cinj

let a = 100e-15/$cinj_f
alterparam amp = $&a
reset

* saving or probing a device that is not there is an error in ngspice, so each name is
* first looked up in the expanded netlist. a missing device prints -1 V.
listing e > listing.txt
set found = ( )
set missing = ( )
foreach entry $devices
  strstr colon $entry ":"
  let from = $colon + 1
  strslice path $entry $&from 200
  shell 'if grep -qi ": m.xdut.{$path} " listing.txt; then printf "*ng_script\nset present = 1\n"; else printf "*ng_script\nset present = 0\n"; fi > present.cmd'
  source present.cmd
  if $present
    set found = ( $found $entry )
  else
    set missing = ( $missing $entry )
  end
end

* source drops the save list, so it is set after the lookup
foreach entry $found
  strstr colon $entry ":"
  let from = $colon + 1
  strslice path $entry $&from 200
  save @m.xdut.{$path}[vds] @m.xdut.{$path}[vdsat]
end
save i(vinj) v(in) v(xdut.csa_out) v(xdut.vcr)

tran 0.5n 600n 0 0.5n

* rest is the 100 ns before the hit, the pulse the 500 ns after it
let before = time lt 100n
let in_v = vecmax(v(in)*before)
let csa_out_v = vecmax(v(xdut.csa_out)*before)
let csa_out_rise_v = vecmax(v(xdut.csa_out)) - csa_out_v
let vcr_offset_mv = (vecmax(v(xdut.vcr)*before) - in_v)*1e3
echo "in_v = $&in_v"
echo "csa_out_v = $&csa_out_v"
echo "csa_out_rise_v = $&csa_out_rise_v"
echo "vcr_offset_mv = $&vcr_offset_mv"

foreach entry $found
  strstr colon $entry ":"
  strslice label $entry 0 $colon
  let from = $colon + 1
  strslice path $entry $&from 200
  let margin = abs(@m.xdut.{$path}[vds]) - abs(@m.xdut.{$path}[vdsat])
  let rest = vecmin(margin + 10*(1 - before))
  let pulse = vecmin(margin + 10*before)
  echo "{$label}_rest_v = $&rest"
  echo "{$label}_pulse_v = $&pulse"
end
foreach entry $missing
  strstr colon $entry ":"
  strslice label $entry 0 $colon
  echo "{$label}_rest_v = -1"
  echo "{$label}_pulse_v = -1"
end
.endc
.end
