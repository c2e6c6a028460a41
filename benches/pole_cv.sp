c-v of the shaper's pole capacitors over their nodes' range
* p1 and p2 rest at 0.75 vdd and fall by up to 0.34 V at 100 fC; the sweep runs 0.35 V below
vdd vdd 0 {vdd}
xrd1 vdd hi 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrd2 hi 0 0 sky130_fd_pr__res_high_po w=0.35 l=300
vp p 0 dc 1 ac 1
xcp vss_p p vss_p vss_p sky130_fd_pr__nfet_03v3_nvt w=260 l=0.9 nf=4 as=18.85 ad=18.85 ps=130.58 pd=130.58
vsp vss_p 0 0

.control
set num_threads=1
op
let rest = v(hi)
set rest_v = $&rest
set opplot = $curplot
let worst = 0

* pole capacitors of p1 and p2
let cmin = 1
let cmax = 0
foreach step 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35
  let level = $rest_v - $step
  alter vp dc = $&level
  ac lin 1 1meg 1meg
  let c = abs(imag(i(vp)))/(2*pi*1e6)
  set c_f = $&c
  setplot $opplot
  let c = $c_f
  if c < cmin
    let cmin = c
  end
  if c > cmax
    let cmax = c
  end
end
let spread_p = 100*(cmax - cmin)/cmax
let c_pf = cmax*1e12
let worst = spread_p
echo "pole_rest_v = $rest_v"
echo "pole_cap_pf = $&c_pf"
echo "pole_cap_spread_pct = $&worst"
.endc
.end
