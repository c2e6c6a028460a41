csa loop gain with the strip, double injection at the gate of m1
.include ../spice/csa_core.spice
.include ../spice/csa.spice
.include ../spice/bias.spice
.include ../spice/shaper.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xbias iref vcr ib_csa ib_sh ib_cfd ib_arm vdd vss bias

* strip and injection capacitor
cstrip in vss 20p
xcinj in inj sky130_fd_pr__cap_mim_m3_1 w=16 l=16
rinj inj step 50
vstep step vss 0

* the shaper as the load, with its pad
xshaper csa_out csa_ls vgf vcr shaper_out ib_sh vdd vss shaper
cpad shaper_out vss 0.5p
cwsh csa_out vss 20f

* loop break: vprobe in series, iprobe into the return side
xcore in fb fold csa_out csa_ls vgf vdd vss csa_core
xcsa fold csa_out csa_ls vgf vcr ib_csa vdd vss csa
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
