Threshold ladder: step, span and middle over codes, settling after a code change
.param vdd=1.8
.csparam vdd_run={vdd}
.include $ROOT/benches/common/edges.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* code bits, dc values for the sweep and pwl for the transient
* (codes 36/36, then 72/0 at 10 ns, then 71/1 at 600 ns)
vbp6 sp6 0 dc 0 pwl(0 0 10n 0 10.05n {vdd} 600n {vdd} 600.05n {vdd})
xep6 sp6 tap_p[6] vbench 0 bench_edge
vbp5 sp5 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 600n 0 600.05n 0)
xep5 sp5 tap_p[5] vbench 0 bench_edge
vbp4 sp4 0 dc 0 pwl(0 0 10n 0 10.05n 0 600n 0 600.05n 0)
xep4 sp4 tap_p[4] vbench 0 bench_edge
vbp3 sp3 0 dc 0 pwl(0 0 10n 0 10.05n {vdd} 600n {vdd} 600.05n 0)
xep3 sp3 tap_p[3] vbench 0 bench_edge
vbp2 sp2 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 600n 0 600.05n {vdd})
xep2 sp2 tap_p[2] vbench 0 bench_edge
vbp1 sp1 0 dc 0 pwl(0 0 10n 0 10.05n 0 600n 0 600.05n {vdd})
xep1 sp1 tap_p[1] vbench 0 bench_edge
vbp0 sp0 0 dc 0 pwl(0 0 10n 0 10.05n 0 600n 0 600.05n {vdd})
xep0 sp0 tap_p[0] vbench 0 bench_edge
vbn6 sn6 0 dc 0 pwl(0 0 10n 0 10.05n 0 600n 0 600.05n 0)
xen6 sn6 tap_n[6] vbench 0 bench_edge
vbn5 sn5 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 600n 0 600.05n 0)
xen5 sn5 tap_n[5] vbench 0 bench_edge
vbn4 sn4 0 dc 0 pwl(0 0 10n 0 10.05n 0 600n 0 600.05n 0)
xen4 sn4 tap_n[4] vbench 0 bench_edge
vbn3 sn3 0 dc 0 pwl(0 0 10n 0 10.05n 0 600n 0 600.05n 0)
xen3 sn3 tap_n[3] vbench 0 bench_edge
vbn2 sn2 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 600n 0 600.05n 0)
xen2 sn2 tap_n[2] vbench 0 bench_edge
vbn1 sn1 0 dc 0 pwl(0 0 10n 0 10.05n 0 600n 0 600.05n 0)
xen1 sn1 tap_n[1] vbench 0 bench_edge
vbn0 sn0 0 dc 0 pwl(0 0 10n 0 10.05n 0 600n 0 600.05n {vdd})
xen0 sn0 tap_n[0] vbench 0 bench_edge

xladder tap_p[6] tap_p[5] tap_p[4] tap_p[3] tap_p[2] tap_p[1] tap_p[0]
+ tap_n[6] tap_n[5] tap_n[4] tap_n[3] tap_n[2] tap_n[1] tap_n[0]
+ ref_p ref_n mid vdd 0 ladder

* scan sampler as the load, held in reset. It has its own supply source,
* because a DC operating point leaves its output latch at the balanced point
* and that current must stay out of the string figure.
vdds vdds 0 {vdd}
vclk sclk 0 0
xclk sclk clk vbench 0 bench_clock
rsig mid sig 1k
xsampler sig mid ref_p ref_n clk outp outn vdds 0 strongarm

.control
set num_threads=1

* sweep threshold codes k = -36 ... 36, tap_p = 36 + k, tap_n = 36 - k
set k = -36
set count = 0
set sum = 0
set largest = -1
set smallest = 1
while $k <= 36
  let rest_p = 36 + $k
  let rest_n = 36 - $k
  foreach b 0 1 2 3 4 5 6
    let level_p = vdd_run*(rest_p - 2*floor(rest_p/2))
    let level_n = vdd_run*(rest_n - 2*floor(rest_n/2))
    alter vbp$b = $&level_p
    alter vbn$b = $&level_n
    let rest_p = floor(rest_p/2)
    let rest_n = floor(rest_n/2)
  end
  op
  let threshold = v(ref_p) - v(ref_n)
  if $k = 0
    let mid_error_mv = (v(mid) - v(vdd)/2)*1e3
    let string_ua = -i(vdd)*1e6
    print mid_error_mv string_ua
  end
  if $k = 36
    let span_mv = threshold*1e3
    print span_mv
    let top = v(ref_p)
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
print step_mv step_error_pct

* codes past the last tap must stay on tap 72
set clamp_worst = 0
foreach code 73 100 127
  let rest_p = $code
  foreach b 0 1 2 3 4 5 6
    let level_p = vdd_run*(rest_p - 2*floor(rest_p/2))
    alter vbp$b = $&level_p
    let rest_p = floor(rest_p/2)
  end
  op
  let deviation = abs(v(ref_p) - $top)
  if deviation > $clamp_worst
    set clamp_worst = "$&deviation"
  end
  destroy all
end
let clamp_error_mv = $clamp_worst*1e3
print clamp_error_mv

* settling of ref_p, within 1 mV of its final value
tran 1n 1.2u
meas tran final_up find v(ref_p) at=590n
meas tran final_down find v(ref_p) at=1.19u
let edge_up = final_up - 1e-3
let edge_down = final_down + 1e-3
meas tran last_up when v(ref_p)=$&edge_up cross=last from=10n to=590n
meas tran last_down when v(ref_p)=$&edge_down cross=last from=600n to=1.19u
let settle_full_range_ns = (last_up - 10n)*1e9
let settle_one_code_ns = (last_down - 600n)*1e9
print settle_full_range_ns settle_one_code_ns
.endc
.end
