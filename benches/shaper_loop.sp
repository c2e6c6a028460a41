shaper amplifier loops, phase margin by double injection at each gate stopper
.include ../spice/shaper.spice

vdd vdd 0 {vdd}

* csa stand-ins at rest: the virtual ground level from a replica of the input device
ivcr vcr 0 6u
xrep vcr vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
ils csa_ls 0 6u
xls csa_ls csa_ls vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
* the csa output is a low impedance
ecsa csa_out rest csa_ls 0 1
vcsa rest 0 dc 0.1
vgf vgf csa_ls dc -0.3
iib ib 0 10u

xsh csa_out csa_ls vgf vcr out ib vdd 0 shaper

* test pad, discriminator inputs and wire
cload out 0 2.04p

* one series voltage and one shunt current injection a loop, across each gate stopper
vi0 xsh.g0 xsh.vg dc 0 ac 0
ii0 0 xsh.vg dc 0 ac 0
vi1 xsh.g1 xsh.y dc 0 ac 0
ii1 0 xsh.y dc 0 ac 0
vi2 xsh.g2 xsh.z dc 0 ac 0
ii2 0 xsh.z dc 0 ac 0
vi3 xsh.g3 xsh.p3 dc 0 ac 0
ii3 0 xsh.p3 dc 0 ac 0
vi4 xsh.go xsh.fo dc 0 ac 0
ii4 0 xsh.fo dc 0 ac 0

* a stopper of the same size, to take its current out of the voltage injection
vstop stop 0 dc 1
xstop stop 0 0 sky130_fd_pr__res_high_po_1p41 l=0.5

.control
set num_threads=1
op
let gstop = -i(vstop)
set opplot = $curplot
let worst = 999
let failed = 0

let k = 0
while k < 5
  if k = 0
    set vs = vi0
    set is = ii0
    set xn = xsh.vg
  end
  if k = 1
    set vs = vi1
    set is = ii1
    set xn = xsh.y
  end
  if k = 2
    set vs = vi2
    set is = ii2
    set xn = xsh.z
  end
  if k = 3
    set vs = vi3
    set is = ii3
    set xn = xsh.p3
  end
  if k = 4
    set vs = vi4
    set is = ii4
    set xn = xsh.fo
  end

  * voltage injection
  alter $vs acmag = 1
  alter $is acmag = 0
  ac dec 40 1k 10g
  set vplot = $curplot
  let vx = v($xn)
  let iv = i($vs)

  * current injection
  alter $vs acmag = 0
  alter $is acmag = 1
  ac dec 40 1k 10g
  alter $is acmag = 0
  let vx2 = v($xn)
  let iv2 = i($vs)
  let vx1 = {$vplot}.vx
  let iv1 = {$vplot}.iv
  let g = {$opplot}.gstop

  * loop gain from the two runs, amplifier input on the gate side
  let vy1 = vx1 + 1
  let i1 = -iv1 - g
  let i2 = -iv2
  let zi = vy1 / i1
  let zo = vx2 / ((1 - i2) * vy1 + i1 * vx2)
  let gain = -(zo * i1 + vx1) / vy1
  let t = gain * zi / (zi + zo)
  let tmag = abs(t)
  let tph = 180 / pi * cph(t)
  let f = real(frequency)

  let tlow = tmag[0]

  * first fall of the loop gain through unity
  let pm = -999
  let n = length(tmag)
  let j = 1
  while j < n
    if tmag[j - 1] >= 1
      if tmag[j] < 1
        let w = (log(tmag[j - 1])) / (log(tmag[j - 1]) - log(tmag[j]))
        let ph = tph[j - 1] + w * (tph[j] - tph[j - 1])
        let pm = 180 + ph
        let fc = f[j - 1] * (f[j] / f[j - 1]) ^ w
        let j = n
      end
    end
    let j = j + 1
  end
  if pm = -999
    echo "loop at $xn: no unity crossing"
  else
    echo "loop at $xn: margin $&pm deg at $&fc Hz, low-frequency gain $&tlow"
  end
  set margin = "$&pm"

  setplot $opplot
  let margin = $margin
  if margin = -999
    let failed = 1
  end
  if margin < worst
    let worst = margin
  end
  let k = k + 1
end

setplot $opplot
if failed > 0
  let worst = -999
end
echo "phase_margin_deg = $&worst"
.endc

.end
