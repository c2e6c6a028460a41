c-v of the shaper's pole capacitors over their nodes' range
* the poles rest at vcr, the level of the input transistor's replica, and fall by up to 0.3 V at 100 fC
vdd vdd 0 {vdd}
xrep vcr vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
irep vcr 0 6u
vn n 0 dc 0.5 ac 1
xc 0 n 0 0 sky130_fd_pr__nfet_03v3_nvt w=700 l=0.9 nf=70 as=104.4 ad=101.5 ps=741 pd=720.3

.control
set num_threads=1
op
let rest = v(vcr)
set rest_v = $&rest
set opplot = $curplot
let cmin = 1
let cmax = 0
foreach step 0 0.05 0.1 0.15 0.2 0.25 0.3
  let level = $rest_v - $step
  alter vn dc = $&level
  ac lin 1 1meg 1meg
  let c = abs(imag(i(vn)))/(2*pi*1e6)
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
let spread_pct = 100*(cmax - cmin)/cmax
let c_pf = cmax*1e12
echo "pole_rest_v = $rest_v"
echo "pole_cap_pf = $&c_pf"
echo "pole_cap_spread_pct = $&spread_pct"
.endc
.end
