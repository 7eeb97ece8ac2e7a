phase_mux: all sixteen codes stepped with the gate protocol
.param vdd=1.8
.include $ROOT/benches/common/edges.spice

vsupply vdd 0 {vdd}
vbenchsupply vbench 0 1.8

* Sixteen bench phases of 1 GHz, 62.5 ps apart, first edge of ph[0] at 1 ns.
vph0 src0 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
vph1 src1 0 pulse(0 {vdd} 1.0625n 30p 30p 470p 1n)
vph2 src2 0 pulse(0 {vdd} 1.125n 30p 30p 470p 1n)
vph3 src3 0 pulse(0 {vdd} 1.1875n 30p 30p 470p 1n)
vph4 src4 0 pulse(0 {vdd} 1.25n 30p 30p 470p 1n)
vph5 src5 0 pulse(0 {vdd} 1.3125n 30p 30p 470p 1n)
vph6 src6 0 pulse(0 {vdd} 1.375n 30p 30p 470p 1n)
vph7 src7 0 pulse(0 {vdd} 1.4375n 30p 30p 470p 1n)
vph8 src8 0 pulse(0 {vdd} 1.5n 30p 30p 470p 1n)
vph9 src9 0 pulse(0 {vdd} 1.5625n 30p 30p 470p 1n)
vph10 src10 0 pulse(0 {vdd} 1.625n 30p 30p 470p 1n)
vph11 src11 0 pulse(0 {vdd} 1.6875n 30p 30p 470p 1n)
vph12 src12 0 pulse(0 {vdd} 1.75n 30p 30p 470p 1n)
vph13 src13 0 pulse(0 {vdd} 1.8125n 30p 30p 470p 1n)
vph14 src14 0 pulse(0 {vdd} 1.875n 30p 30p 470p 1n)
vph15 src15 0 pulse(0 {vdd} 1.9375n 30p 30p 470p 1n)
xph0 src0 ph0 vbench 0 bench_edge
xph1 src1 ph1 vbench 0 bench_edge
xph2 src2 ph2 vbench 0 bench_edge
xph3 src3 ph3 vbench 0 bench_edge
xph4 src4 ph4 vbench 0 bench_edge
xph5 src5 ph5 vbench 0 bench_edge
xph6 src6 ph6 vbench 0 bench_edge
xph7 src7 ph7 vbench 0 bench_edge
xph8 src8 ph8 vbench 0 bench_edge
xph9 src9 ph9 vbench 0 bench_edge
xph10 src10 ph10 vbench 0 bench_edge
xph11 src11 ph11 vbench 0 bench_edge
xph12 src12 ph12 vbench 0 bench_edge
xph13 src13 ph13 vbench 0 bench_edge
xph14 src14 ph14 vbench 0 bench_edge
xph15 src15 ph15 vbench 0 bench_edge

* Each code gets a 12 ns window: gate low from its start, select stepped
* at 3 ns, gate high from 4 ns. The select bits are a binary count, so
* the steps 7 to 8 and 15 to 0 change every bit at once.
vgate gate_src 0 pulse(0 {vdd} 4n 100p 100p 7.9n 12n)
vsel0 sel_src0 0 pulse(0 {vdd} 15n 100p 100p 11.9n 24n)
vsel1 sel_src1 0 pulse(0 {vdd} 27n 100p 100p 23.9n 48n)
vsel2 sel_src2 0 pulse(0 {vdd} 51n 100p 100p 47.9n 96n)
vsel3 sel_src3 0 pulse(0 {vdd} 99n 100p 100p 95.9n 192n)
xgate gate_src gate vbench 0 bench_edge
xsel0 sel_src0 sel0 vbench 0 bench_edge
xsel1 sel_src1 sel1 vbench 0 bench_edge
xsel2 sel_src2 sel2 vbench 0 bench_edge
xsel3 sel_src3 sel3 vbench 0 bench_edge

xdut ph15 ph14 ph13 ph12 ph11 ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ sel3 sel2 sel1 sel0 gate clk_s vdd 0 phase_mux

* next stages: scan sampler and decimator
vpad pad 0 0.92
vmid mid 0 0.9
xsampler pad mid mid mid clk_s decision decision_b vdd 0 strongarm
vword_src word_src 0 pulse(0 {vdd} 4.3n 30p 30p 3.97n 8n)
xword word_src clk_word vbench 0 bench_clock
vrestart restart_src 0 0
xrestart restart_src restart vbench 0 bench_edge
xdecimator decision clk_s clk_word restart kept vdd 0 decimator

.control
set num_threads=1
save clk_s vdd ph0
tran 2p 204n
meas tran bench_high trig v(ph0) val=0.9 rise=100 targ v(ph0) val=0.9 fall=100
let bench_phase_duty = bench_high/1n
echo "bench_phase_duty = $&bench_phase_duty"
linearize v(clk_s) v(vdd)
let supply = v(vdd)[0]
let vclk = v(clk_s)
let tclk = time
let npoints = length(tclk)

* every crossing of clk_s at 10%, 50% and 90% of the supply
let low_level = 0.1*supply
let mid_level = 0.5*supply
let high_level = 0.9*supply
let rises = vector(1000)*0
let falls = vector(1000)*0
let nrise = 0
let nfall = 0
let nlow = 0
let nhigh = 0
let previous = vclk[0]
let i = 1
while i < npoints
  let present = vclk[i]
  if previous < mid_level
    if present >= mid_level
      let rises[nrise] = tclk[i-1] + (mid_level-previous)/(present-previous)*(tclk[i]-tclk[i-1])
      let nrise = nrise + 1
    end
  end
  if previous >= mid_level
    if present < mid_level
      let falls[nfall] = tclk[i-1] + (previous-mid_level)/(previous-present)*(tclk[i]-tclk[i-1])
      let nfall = nfall + 1
    end
  end
  if previous < low_level
    if present >= low_level
      let nlow = nlow + 1
    end
  end
  if previous < high_level
    if present >= high_level
      let nhigh = nhigh + 1
    end
  end
  let previous = present
  let i = i + 1
end

* runts: short high or low times, and pulses that miss a threshold
let runts = abs(nlow - nrise) + abs(nhigh - nrise)
if falls[0] < rises[0]
  echo "clk_s was high at the start"
  let runts = runts + 1
end
let duty_min = 1
let duty_max = 0
let duty_sum = 0
let duty_count = 0
let k = 0
while k < nrise
  if k < nfall
    let high_time = falls[k] - rises[k]
    if high_time < 400p
      let runts = runts + 1
    end
    if k + 1 < nrise
      let low_time = rises[k+1] - falls[k]
      if low_time < 400p
        let runts = runts + 1
      end
      if low_time < 1n
        let duty = high_time/(rises[k+1] - rises[k])
        let duty_sum = duty_sum + duty
        let duty_count = duty_count + 1
        if duty < duty_min
          let duty_min = duty
        end
        if duty > duty_max
          let duty_max = duty
        end
      end
    end
  end
  let k = k + 1
end

* phase of each code: first rising edge 4 ns after the gate is raised
let delays = vector(17)*0
let found = vector(17)*0
let window = 0
while window < 17
  let code = window - 16*floor(window/16)
  let start = 12n*window + 8n
  let k = 0
  while k < nrise
    if rises[k] > start
      if found[window] = 0
        let offset = rises[k] - 1n - code*62.5p
        let delays[window] = offset - floor(offset/1n)*1n
        let found[window] = 1
      end
    end
    let k = k + 1
  end
  let window = window + 1
end
let codes_stepped = 0
let window = 0
while window < 16
  let codes_stepped = codes_stepped + found[window]
  let window = window + 1
end
let relative = delays - delays[0]
let relative = relative - floor(relative/1n + 0.5)*1n
let fixed_delay = mean(relative[0,15])
let phase_error = vecmax(abs(relative - fixed_delay))
* every step, including 15 to 0, against 62.5 ps
let step_error = 0
let window = 1
while window < 17
  let step_deviation = abs(relative[window] - relative[window-1])
  if step_deviation > step_error
    let step_error = step_deviation
  end
  let window = window + 1
end

echo "codes_stepped = $&codes_stepped"
echo "clk_s_pulses = $&nrise"
echo "runt_pulses = $&runts"
let phase_error_ps = phase_error/1p
let step_error_ps = step_error/1p
let mux_delay_ps = (delays[0] + fixed_delay)/1p
let duty_mean = duty_sum/duty_count
echo "phase_error_ps = $&phase_error_ps"
echo "phase_step_error_ps = $&step_error_ps"
echo "mux_delay_ps = $&mux_delay_ps"
echo "clk_s_duty = $&duty_mean"
echo "clk_s_duty_min = $&duty_min"
echo "clk_s_duty_max = $&duty_max"
let delay_ps = delays/1p
print delay_ps
.endc
.end
