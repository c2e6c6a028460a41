csa loop gain with the strip, double injection at the gate of m1
.include ../spice/csa_core.spice
.include ../spice/csa.spice

vdd vdd 0 {vdd}
vss vss 0 0
iib ib vss 10u

* strip and injection capacitor
cstrip in vss 20p
xcinj in inj sky130_fd_pr__cap_mim_m3_1 w=7 l=7
rinj inj step 50
vstep step vss 0

* shaper load, cpz into a virtual ground held at the m1 replica level
xcpz vcr csa_out sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
xmrep vcr vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
irep vcr vss 6u
cvcr vcr vss 1u

* loop break: vprobe in series, iprobe into the return side
xdut in fb csa_out csa_ls vgf ib vdd vss csa
vret fb ret 0
vprobe in ret dc 0 ac 0
iprobe vss ret dc 0 ac 0

.control
set num_threads=1
let pm = -999
let fu = -1

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 10g
let tv = -v(ret)/v(in)
set voltage_run = $curplot

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 10g
let ti = -i(vret)/(-i(vprobe))
let tv = {$voltage_run}.tv
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)

* first fall of the loop gain through unity, interpolated in log frequency
let freq = real(frequency)
let npoints = length(tmag)
let k = 1
while k < npoints
  if fu < 0
    if tmag[k-1] >= 1
      if tmag[k] < 1
        let share = ln(tmag[k-1])/(ln(tmag[k-1]) - ln(tmag[k]))
        let fu = exp(ln(freq[k-1]) + share*(ln(freq[k]) - ln(freq[k-1])))
        let pm = 180 + tph[k-1] + share*(tph[k] - tph[k-1])
      end
    end
  end
  let k = k + 1
end

* a loop that is below unity at the first point never crossed and fails
if tmag[0] < 1
  let pm = -999
  let fu = -1
end
let fu_mhz = -1
if fu > 0
  let fu_mhz = fu/1e6
end
echo "phase_margin_deg = $&pm"
echo "unity_gain_mhz = $&fu_mhz"
.endc
.end
