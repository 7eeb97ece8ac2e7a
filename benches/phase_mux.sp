phase_mux: all sixteen codes stepped with the gate protocol
.param vdd=1.8
.include $ROOT/benches/common/edges.spice

vsupply vdd 0 {vdd}
vbenchsupply vbench 0 1.8

* Sixteen bench phases of 1 GHz, 62.5 ps apart, on the grid of ph[0] rising
* at 1 ns. Each phase runs only in the windows of its own code and of its
* two neighbours, and is held low otherwise, because sixteen free-running
* phases set the time step of the whole run. The neighbours are the phases
* nearest in time, so they are the ones a leak or a runt would come from.
* ph[0], ph[1] and ph[15] run twice, around code 0 at both ends.
vph0a src0 late0 pulse(0 {vdd} 1n 30p 30p 470p 1n 23)
vph0b late0 0 pulse(0 {vdd} 180n 30p 30p 470p 1n 24)
vph1a src1 late1 pulse(0 {vdd} 1.0625n 30p 30p 470p 1n 35)
vph1b late1 0 pulse(0 {vdd} 192.0625n 30p 30p 470p 1n 12)
vph2 src2 0 pulse(0 {vdd} 12.125n 30p 30p 470p 1n 36)
vph3 src3 0 pulse(0 {vdd} 24.1875n 30p 30p 470p 1n 36)
vph4 src4 0 pulse(0 {vdd} 36.25n 30p 30p 470p 1n 36)
vph5 src5 0 pulse(0 {vdd} 48.3125n 30p 30p 470p 1n 36)
vph6 src6 0 pulse(0 {vdd} 60.375n 30p 30p 470p 1n 36)
vph7 src7 0 pulse(0 {vdd} 72.4375n 30p 30p 470p 1n 36)
vph8 src8 0 pulse(0 {vdd} 84.5n 30p 30p 470p 1n 36)
vph9 src9 0 pulse(0 {vdd} 96.5625n 30p 30p 470p 1n 36)
vph10 src10 0 pulse(0 {vdd} 108.625n 30p 30p 470p 1n 36)
vph11 src11 0 pulse(0 {vdd} 120.6875n 30p 30p 470p 1n 36)
vph12 src12 0 pulse(0 {vdd} 132.75n 30p 30p 470p 1n 36)
vph13 src13 0 pulse(0 {vdd} 144.8125n 30p 30p 470p 1n 36)
vph14 src14 0 pulse(0 {vdd} 156.875n 30p 30p 470p 1n 36)
vph15a src15 late15 pulse(0 {vdd} 1.9375n 30p 30p 470p 1n 11)
vph15b late15 0 pulse(0 {vdd} 168.9375n 30p 30p 470p 1n 36)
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

* The print step no longer caps the time step. At 2 ps the first two windows
* took four times the time points that the edges need.
tran 50p 204n
meas tran bench_high trig v(ph0) val=0.9 rise=20 targ v(ph0) val=0.9 fall=20
let bench_phase_duty = bench_high/1n
echo "bench_phase_duty = $&bench_phase_duty"
let supply = v(vdd)[0]
let low_level = 0.1*supply
let mid_level = 0.5*supply
let high_level = 0.9*supply

* Crossings of clk_s at 10%, 50% and 90% of the supply are counted on the
* whole waveform, and the 50% ones timed with meas one at a time. A control
* loop over every time point costs about a millisecond a point.
let samples = length(time)
let above_low = v(clk_s) ge low_level
let above_mid = v(clk_s) ge mid_level
let above_high = v(clk_s) ge high_level
let low_steps = above_low[1,samples-1] - above_low[0,samples-2]
let mid_steps = above_mid[1,samples-1] - above_mid[0,samples-2]
let high_steps = above_high[1,samples-1] - above_high[0,samples-2]
let nlow = floor(mean(low_steps gt 0)*(samples-1) + 0.5)
let nrise = floor(mean(mid_steps gt 0)*(samples-1) + 0.5)
let nfall = floor(mean(mid_steps lt 0)*(samples-1) + 0.5)
let nhigh = floor(mean(high_steps gt 0)*(samples-1) + 0.5)
if nrise < 17
  echo "clk_s rose only $&nrise times"
  quit 1
end
let rises = vector(nrise)*0
let falls = vector(nrise)*0
let edge_number = 0
while edge_number < nrise
  let edge_number = edge_number + 1
  let edge_time = -1
  meas tran edge_time when v(clk_s)=$&mid_level rise=$&edge_number
  if edge_time < 0
    echo "rising edge of clk_s not timed"
    quit 1
  end
  let rises[edge_number-1] = edge_time
end
let edge_number = 0
while edge_number < nfall
  let edge_number = edge_number + 1
  if edge_number <= nrise
    let edge_time = -1
    meas tran edge_time when v(clk_s)=$&mid_level fall=$&edge_number
    if edge_time < 0
      echo "falling edge of clk_s not timed"
      quit 1
    end
    let falls[edge_number-1] = edge_time
  end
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
