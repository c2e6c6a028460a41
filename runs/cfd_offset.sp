cfd offset record: walk and pulse count with 3 mV at one input of the discriminator pair, of each sign
.include ../benches/fixture.spice
.save v(edge) i(vinj) v(out) v(vdd)

.control
set num_threads=1

* injection capacitance as simulated, as in the walk bench
alterparam amp = 0.1
reset
tran 0.5n 400n 0 0.5n
meas tran cal_q integ i(vinj) from=0 to=400n
let cinj = cal_q/0.1
set cinj_f = $&cinj

* the offset is a threshold shift of the delayed side's input device, which acts exactly as a source in series
* with its gate and leaves the cell's netlist as it is (+3 mV on its threshold is -3 mV in series with gate_d)
foreach shift 3 -3
  if $shift gt 0
    set sign = plus
  else
    set sign = minus
  end
  set fastest = 1e9
  set slowest = 0
  set good = 1
  foreach q 1.5 10 20 40 70 100
    if $q lt 2
      set label = q1p5
      set expected = 0
    else
      set label = q$q
      set expected = 1
    end
    let a = $q*1e-15/$cinj_f
    alterparam amp = $&a
    reset
    let delvto = $shift*1e-3
    alter @m.xdut.xcfd.xin_d.msky130_fd_pr__nfet_01v8[delvto] = $&delvto
    tran 0.5n 2u 0 0.5n
    let half = v(vdd)[0]/2
    let high = v(out) gt half
    let n = length(high)
    let step = high[1,n-1] - high[0,n-2]
    let count = floor(mean(step gt 0.5)*(n-1) + 0.5)
    echo "offset_{$sign}_pulses_{$label} = $&count"
    if count ne $expected
      set good = 0
    end
    if $expected eq 1
      if count eq 1
        meas tran edge_at when v(edge)=0.5 rise=1
        meas tran out_at when v(out)=$&half rise=1
        let delay = (out_at - edge_at)*1e9
        echo "offset_{$sign}_delay_{$label}_ns = $&delay"
        if delay lt $fastest
          set fastest = $&delay
        end
        if delay gt $slowest
          set slowest = $&delay
        end
      end
    end
  end
  if $good eq 1
    let walk = $slowest - $fastest
  else
    let walk = 999
  end
  echo "offset_{$sign}_walk_ns = $&walk"
end
.endc
.end
