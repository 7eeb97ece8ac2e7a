Threshold ladder: step, span, trim range and clamp over tap indices, settling after a code change
.param vdd=1.8
.csparam vdd_run={vdd}
.options klu bypass=1
.include $ROOT/benches/common/edges.spice
.include $ROOT/spice/scan_sampler.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* tap index bits, dc values for the sweep and pwl for the transient
* (index 78, then 150 at 10 ns, then 148 at 1.5 us)
vt7 st7 0 dc 0 pwl(0 0 10n 0 10.05n {vdd} 1.5u {vdd} 1.50005u {vdd})
xt7 st7 tap7 vbench 0 bench_edge
vt6 st6 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 1.5u 0 1.50005u 0)
xt6 st6 tap6 vbench 0 bench_edge
vt5 st5 0 dc 0 pwl(0 0 10n 0 10.05n 0 1.5u 0 1.50005u 0)
xt5 st5 tap5 vbench 0 bench_edge
vt4 st4 0 dc 0 pwl(0 0 10n 0 10.05n {vdd} 1.5u {vdd} 1.50005u {vdd})
xt4 st4 tap4 vbench 0 bench_edge
vt3 st3 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 1.5u 0 1.50005u 0)
xt3 st3 tap3 vbench 0 bench_edge
vt2 st2 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n {vdd} 1.5u {vdd} 1.50005u {vdd})
xt2 st2 tap2 vbench 0 bench_edge
vt1 st1 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n {vdd} 1.5u {vdd} 1.50005u 0)
xt1 st1 tap1 vbench 0 bench_edge
vt0 st0 0 dc 0 pwl(0 0 10n 0 10.05n 0 1.5u 0 1.50005u 0)
xt0 st0 tap0 vbench 0 bench_edge

xladder tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 ref mid center vdd 0 ladder

* Loads: the sense mux on the middle and both samplers, held in reset. They have
* their own supply, because a DC operating point leaves the output latches at
* their balanced points and that current must stay out of the string figure.
vdds vdds 0 {vdd}
xsel1 0 sel1 vbench 0 bench_edge
xsel0 0 sel0 vbench 0 bench_edge
* The pads sit at the idle driver's level. A native switch of the sense mux
* is not off with a terminal near ground, so a grounded pad would pull on the
* ladder's centre through the idle middle path.
vpad spad 0 {vdd/2}
rpad spad pad 25
xmux pad pad center sel1 sel0 sig vdds 0 sense_mux
xclk 0 clk vbench 0 bench_clock
xlower 0 lower vbench 0 bench_edge
xsampler sig mid ref clk lower out vdds 0 scan_sampler

.control
set num_threads=1

* scan codes k = -36 ... 36 at zero trim, tap index 78 + 2k
set k = -36
set sum = 0
set largest = -1
set smallest = 1
set count = 0
while $k <= 36
  let rest = 78 + 2*$k
  foreach bit 0 1 2 3 4 5 6 7
    let level = vdd_run*(rest - 2*floor(rest/2))
    alter vt$bit = $&level
    let rest = floor(rest/2)
  end
  op
  let threshold = v(ref) - v(mid)
  if $k = 0
    let mid_error_mv = (v(mid) - v(vdd)/2)*1e3
    let string_ua = -i(vdd)*1e6
    let zero_code_mv = threshold*1e3
    print mid_error_mv string_ua zero_code_mv
  end
  if $k = -36
    let bottom = -threshold
    set bottom = "$&bottom"
  end
  if $k = 36
    let top = threshold
    set top = "$&top"
  end
  if $count > 0
    let step = threshold - $previous
    let sum = $sum + step
    set sum = "$&sum"
    if step > $largest
      set largest = "$&step"
    end
    if step < $smallest
      set smallest = "$&step"
    end
  end
  set previous = "$&threshold"
  set count = 1
  let next = $k + 1
  set k = "$&next"
  destroy all
end

let step_mv = $sum/72*1e3
let high = abs($largest*1e3 - step_mv)
let low = abs($smallest*1e3 - step_mv)
let step_error_pct = 100*high/step_mv
if low > high
  let step_error_pct = 100*low/step_mv
end
let span_mv = $top*1e3
if $bottom < $top
  let span_mv = $bottom*1e3
end
print step_mv step_error_pct span_mv

* both ends of the ladder, which the codes reach with a trim of six half steps
set end_worst = 1
foreach index 0 156
  let rest = $index
  foreach bit 0 1 2 3 4 5 6 7
    let level = vdd_run*(rest - 2*floor(rest/2))
    alter vt$bit = $&level
    let rest = floor(rest/2)
  end
  op
  let reach = abs(v(ref) - v(mid))
  if reach < $end_worst
    set end_worst = "$&reach"
  end
  if $index = 156
    let last = v(ref)
    set last = "$&last"
  end
  destroy all
end
let span_with_trim_mv = $end_worst*1e3
print span_with_trim_mv

* indices past the last tap must stay on tap 156
set clamp_worst = 0
foreach index 157 160 192 255
  let rest = $index
  foreach bit 0 1 2 3 4 5 6 7
    let level = vdd_run*(rest - 2*floor(rest/2))
    alter vt$bit = $&level
    let rest = floor(rest/2)
  end
  op
  let deviation = abs(v(ref) - $last)
  if deviation > $clamp_worst
    set clamp_worst = "$&deviation"
  end
  destroy all
end
let clamp_error_mv = $clamp_worst*1e3
print clamp_error_mv

* settling of ref to within 1 mV, over the scan range and over one code
tran 2n 3u 0 20n
meas tran final_up find v(ref) at=1.49u
meas tran final_down find v(ref) at=2.99u
let edge_up = final_up - 1e-3
let edge_down = final_down + 1e-3
meas tran last_up when v(ref)=$&edge_up cross=last from=10n to=1.49u
meas tran last_down when v(ref)=$&edge_down cross=last from=1.5u to=2.99u
let settle_full_range_ns = (last_up - 10n)*1e9
let settle_one_code_ns = (last_down - 1.5u)*1e9
print settle_full_range_ns settle_one_code_ns
rusage totcputime
.endc
.end
