Threshold ladder: step, span, trim range and clamp over tap indices, settling after a code change
.param vdd=1.8
.csparam vdd_run={vdd}

* the scan controller's reset waits (SCAN_SETTLE), in units of 4 words of 8 ns
.param settle_step_units=40 settle_jump_units=90
.csparam settle_step_units={settle_step_units}
.csparam settle_jump_units={settle_jump_units}
.csparam settle_unit_time=32n
.options klu bypass=1
.include $ROOT/benches/common/edges.spice
.include $ROOT/spice/scan_sampler.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Tap index bits: dc values for the operating points, and in the transient
* the scan controller's own moves, one code (two indices) a word of 8 ns.
* From 156 the tap walks down to 76 from 10 ns, steps to 78 at 3.5 us, walks
* down to 0 from 5 us and back up to 78 from 7.5 us.
vt7 st7 0 dc 0 pwl(0 {vdd} 122n {vdd} 122.5n 0)
xt7 st7 tap7 vbench 0 bench_edge
vt6 st6 0 dc 0 pwl(0 0 122n 0 122.5n {vdd} 5056n {vdd} 5056.5n 0 7748n 0 7748.5n {vdd})
xt6 st6 tap6 vbench 0 bench_edge
vt5 st5 0 dc 0 pwl(0 0 122n 0 122.5n {vdd} 250n {vdd} 250.5n 0 5056n 0 5056.5n {vdd} 5184n {vdd}
+ 5184.5n 0 7620n 0 7620.5n {vdd} 7748n {vdd} 7748.5n 0)
xt5 st5 tap5 vbench 0 bench_edge
vt4 st4 0 dc 0 pwl(0 {vdd} 58n {vdd} 58.5n 0 122n 0 122.5n {vdd} 186n {vdd} 186.5n 0 250n 0
+ 250.5n {vdd} 314n {vdd} 314.5n 0 5056n 0 5056.5n {vdd} 5120n {vdd} 5120.5n 0 5184n 0
+ 5184.5n {vdd} 5248n {vdd} 5248.5n 0 7556n 0 7556.5n {vdd} 7620n {vdd} 7620.5n 0 7684n 0
+ 7684.5n {vdd} 7748n {vdd} 7748.5n 0)
xt4 st4 tap4 vbench 0 bench_edge
vt3 st3 0 dc 0 pwl(0 {vdd} 26n {vdd} 26.5n 0 58n 0 58.5n {vdd} 90n {vdd} 90.5n 0 122n 0
+ 122.5n {vdd} 154n {vdd} 154.5n 0 186n 0 186.5n {vdd} 218n {vdd} 218.5n 0 250n 0 250.5n {vdd}
+ 282n {vdd} 282.5n 0 314n 0 314.5n {vdd} 5024n {vdd} 5024.5n 0 5056n 0 5056.5n {vdd}
+ 5088n {vdd} 5088.5n 0 5120n 0 5120.5n {vdd} 5152n {vdd} 5152.5n 0 5184n 0 5184.5n {vdd}
+ 5216n {vdd} 5216.5n 0 5248n 0 5248.5n {vdd} 5280n {vdd} 5280.5n 0 7524n 0 7524.5n {vdd}
+ 7556n {vdd} 7556.5n 0 7588n 0 7588.5n {vdd} 7620n {vdd} 7620.5n 0 7652n 0 7652.5n {vdd}
+ 7684n {vdd} 7684.5n 0 7716n 0 7716.5n {vdd} 7748n {vdd} 7748.5n 0 7780n 0 7780.5n {vdd})
xt3 st3 tap3 vbench 0 bench_edge
vt2 st2 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.5n 0 26n 0 26.5n {vdd} 42n {vdd} 42.5n 0 58n 0
+ 58.5n {vdd} 74n {vdd} 74.5n 0 90n 0 90.5n {vdd} 106n {vdd} 106.5n 0 122n 0 122.5n {vdd}
+ 138n {vdd} 138.5n 0 154n 0 154.5n {vdd} 170n {vdd} 170.5n 0 186n 0 186.5n {vdd} 202n {vdd}
+ 202.5n 0 218n 0 218.5n {vdd} 234n {vdd} 234.5n 0 250n 0 250.5n {vdd} 266n {vdd} 266.5n 0
+ 282n 0 282.5n {vdd} 298n {vdd} 298.5n 0 314n 0 314.5n {vdd} 5008n {vdd} 5008.5n 0 5024n 0
+ 5024.5n {vdd} 5040n {vdd} 5040.5n 0 5056n 0 5056.5n {vdd} 5072n {vdd} 5072.5n 0 5088n 0
+ 5088.5n {vdd} 5104n {vdd} 5104.5n 0 5120n 0 5120.5n {vdd} 5136n {vdd} 5136.5n 0 5152n 0
+ 5152.5n {vdd} 5168n {vdd} 5168.5n 0 5184n 0 5184.5n {vdd} 5200n {vdd} 5200.5n 0 5216n 0
+ 5216.5n {vdd} 5232n {vdd} 5232.5n 0 5248n 0 5248.5n {vdd} 5264n {vdd} 5264.5n 0 5280n 0
+ 5280.5n {vdd} 5296n {vdd} 5296.5n 0 7508n 0 7508.5n {vdd} 7524n {vdd} 7524.5n 0 7540n 0
+ 7540.5n {vdd} 7556n {vdd} 7556.5n 0 7572n 0 7572.5n {vdd} 7588n {vdd} 7588.5n 0 7604n 0
+ 7604.5n {vdd} 7620n {vdd} 7620.5n 0 7636n 0 7636.5n {vdd} 7652n {vdd} 7652.5n 0 7668n 0
+ 7668.5n {vdd} 7684n {vdd} 7684.5n 0 7700n 0 7700.5n {vdd} 7716n {vdd} 7716.5n 0 7732n 0
+ 7732.5n {vdd} 7748n {vdd} 7748.5n 0 7764n 0 7764.5n {vdd} 7780n {vdd} 7780.5n 0 7796n 0
+ 7796.5n {vdd})
xt2 st2 tap2 vbench 0 bench_edge
vt1 st1 0 dc 0 pwl(0 0 10n 0 10.5n {vdd} 18n {vdd} 18.5n 0 26n 0 26.5n {vdd} 34n {vdd} 34.5n 0
+ 42n 0 42.5n {vdd} 50n {vdd} 50.5n 0 58n 0 58.5n {vdd} 66n {vdd} 66.5n 0 74n 0 74.5n {vdd}
+ 82n {vdd} 82.5n 0 90n 0 90.5n {vdd} 98n {vdd} 98.5n 0 106n 0 106.5n {vdd} 114n {vdd}
+ 114.5n 0 122n 0 122.5n {vdd} 130n {vdd} 130.5n 0 138n 0 138.5n {vdd} 146n {vdd} 146.5n 0
+ 154n 0 154.5n {vdd} 162n {vdd} 162.5n 0 170n 0 170.5n {vdd} 178n {vdd} 178.5n 0 186n 0
+ 186.5n {vdd} 194n {vdd} 194.5n 0 202n 0 202.5n {vdd} 210n {vdd} 210.5n 0 218n 0 218.5n {vdd}
+ 226n {vdd} 226.5n 0 234n 0 234.5n {vdd} 242n {vdd} 242.5n 0 250n 0 250.5n {vdd} 258n {vdd}
+ 258.5n 0 266n 0 266.5n {vdd} 274n {vdd} 274.5n 0 282n 0 282.5n {vdd} 290n {vdd} 290.5n 0
+ 298n 0 298.5n {vdd} 306n {vdd} 306.5n 0 314n 0 314.5n {vdd} 322n {vdd} 322.5n 0 3500n 0
+ 3500.5n {vdd} 5000n {vdd} 5000.5n 0 5008n 0 5008.5n {vdd} 5016n {vdd} 5016.5n 0 5024n 0
+ 5024.5n {vdd} 5032n {vdd} 5032.5n 0 5040n 0 5040.5n {vdd} 5048n {vdd} 5048.5n 0 5056n 0
+ 5056.5n {vdd} 5064n {vdd} 5064.5n 0 5072n 0 5072.5n {vdd} 5080n {vdd} 5080.5n 0 5088n 0
+ 5088.5n {vdd} 5096n {vdd} 5096.5n 0 5104n 0 5104.5n {vdd} 5112n {vdd} 5112.5n 0 5120n 0
+ 5120.5n {vdd} 5128n {vdd} 5128.5n 0 5136n 0 5136.5n {vdd} 5144n {vdd} 5144.5n 0 5152n 0
+ 5152.5n {vdd} 5160n {vdd} 5160.5n 0 5168n 0 5168.5n {vdd} 5176n {vdd} 5176.5n 0 5184n 0
+ 5184.5n {vdd} 5192n {vdd} 5192.5n 0 5200n 0 5200.5n {vdd} 5208n {vdd} 5208.5n 0 5216n 0
+ 5216.5n {vdd} 5224n {vdd} 5224.5n 0 5232n 0 5232.5n {vdd} 5240n {vdd} 5240.5n 0 5248n 0
+ 5248.5n {vdd} 5256n {vdd} 5256.5n 0 5264n 0 5264.5n {vdd} 5272n {vdd} 5272.5n 0 5280n 0
+ 5280.5n {vdd} 5288n {vdd} 5288.5n 0 5296n 0 5296.5n {vdd} 5304n {vdd} 5304.5n 0 7500n 0
+ 7500.5n {vdd} 7508n {vdd} 7508.5n 0 7516n 0 7516.5n {vdd} 7524n {vdd} 7524.5n 0 7532n 0
+ 7532.5n {vdd} 7540n {vdd} 7540.5n 0 7548n 0 7548.5n {vdd} 7556n {vdd} 7556.5n 0 7564n 0
+ 7564.5n {vdd} 7572n {vdd} 7572.5n 0 7580n 0 7580.5n {vdd} 7588n {vdd} 7588.5n 0 7596n 0
+ 7596.5n {vdd} 7604n {vdd} 7604.5n 0 7612n 0 7612.5n {vdd} 7620n {vdd} 7620.5n 0 7628n 0
+ 7628.5n {vdd} 7636n {vdd} 7636.5n 0 7644n 0 7644.5n {vdd} 7652n {vdd} 7652.5n 0 7660n 0
+ 7660.5n {vdd} 7668n {vdd} 7668.5n 0 7676n 0 7676.5n {vdd} 7684n {vdd} 7684.5n 0 7692n 0
+ 7692.5n {vdd} 7700n {vdd} 7700.5n 0 7708n 0 7708.5n {vdd} 7716n {vdd} 7716.5n 0 7724n 0
+ 7724.5n {vdd} 7732n {vdd} 7732.5n 0 7740n 0 7740.5n {vdd} 7748n {vdd} 7748.5n 0 7756n 0
+ 7756.5n {vdd} 7764n {vdd} 7764.5n 0 7772n 0 7772.5n {vdd} 7780n {vdd} 7780.5n 0 7788n 0
+ 7788.5n {vdd} 7796n {vdd} 7796.5n 0 7804n 0 7804.5n {vdd})
xt1 st1 tap1 vbench 0 bench_edge
vt0 st0 0 dc 0 pwl(0 0)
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

* Settling in one transient. The tap settles slowest onto the middle, where
* the string's source resistance and the mux's switch resistance are both
* highest, so we take the scan controller's largest moves that land there:
* the turn of a clipped column from the ladder top to code -1 at zero trim
* (156 to 76, 80 half steps) and the scan's stop after a column clipped at
* the bottom (0 to 78). Each is read at the end of the long reset wait after
* the tap arrives, and one code onto the middle (76 to 78) at the end of the
* short one, against the operating point of its tap.
foreach index 76 78
  let rest = $index
  foreach bit 0 1 2 3 4 5 6 7
    let level = vdd_run*(rest - 2*floor(rest/2))
    alter vt$bit = $&level
    let rest = floor(rest/2)
  end
  op
  let settled = v(ref)
  set settled_$index = "$&settled"
  destroy all
end
let half_step = $sum/144
let turn_at = 322n + settle_jump_units*settle_unit_time
let step_at = 3.5u + settle_step_units*settle_unit_time
let stop_at = 7804n + settle_jump_units*settle_unit_time
tran 2n 10.8u 0 20n
meas tran turn_end find v(ref) at=$&turn_at
meas tran step_end find v(ref) at=$&step_at
meas tran stop_end find v(ref) at=$&stop_at
let turn_error = abs(turn_end - $settled_76)/half_step
let stop_error = abs(stop_end - $settled_78)/half_step
let jump_error_half_steps = turn_error
if stop_error > turn_error
  let jump_error_half_steps = stop_error
end
let step_error_half_steps = abs(step_end - $settled_78)/half_step
let jump_wait_ns = settle_jump_units*settle_unit_time*1e9
let step_wait_ns = settle_step_units*settle_unit_time*1e9
print turn_error stop_error
print jump_wait_ns jump_error_half_steps step_wait_ns step_error_half_steps

* time to come within a tenth of a half step, from the tap's arrival
let turn_edge = $settled_76 + 0.1*half_step
let step_edge = $settled_78 - 0.1*half_step
let stop_edge = $settled_78 - 0.1*half_step
meas tran turn_last when v(ref)=$&turn_edge cross=last from=322n to=3.5u
meas tran step_last when v(ref)=$&step_edge cross=last from=3.5u to=5u
meas tran stop_last when v(ref)=$&stop_edge cross=last from=7804n to=10.8u
let settle_turn_ns = (turn_last - 322n)*1e9
let settle_one_code_ns = (step_last - 3.5u)*1e9
let settle_stop_ns = (stop_last - 7804n)*1e9
print settle_turn_ns settle_one_code_ns settle_stop_ns
rusage totcputime
.endc
.end
