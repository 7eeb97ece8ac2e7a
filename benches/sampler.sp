Scan sampler: trim at the ladder middle, then the trimmed threshold over the scan span
.param vdd=1.8
.param vcm={vdd/2}
.csparam vdd_run={vdd}
.options klu bypass=1
.include $ROOT/benches/common/edges.spice
.include $ROOT/spice/scan_sampler.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* pads: 50 ohm driver against the 50 ohm line, 200 fF of pad and ESD
vpadp spadp 0 {vcm}
rpadp spadp pad_p 25
cpadp pad_p 0 200f
vpadn spadn 0 {vcm}
rpadn spadn pad_n 25
cpadn pad_n 0 200f

* sense mux select, 0 for pad_p and 2 for the ladder middle
vsel1 ssel1 0 {vdd}
xsel1 ssel1 sel1 vbench 0 bench_edge
vsel0 ssel0 0 0
xsel0 ssel0 sel0 vbench 0 bench_edge
xmux pad_p pad_n center sel1 sel0 sig vdd 0 sense_mux

* ladder, tap index 78 is the middle
vt7 st7 0 0
xt7 st7 tap7 vbench 0 bench_edge
vt6 st6 0 {vdd}
xt6 st6 tap6 vbench 0 bench_edge
vt5 st5 0 0
xt5 st5 tap5 vbench 0 bench_edge
vt4 st4 0 0
xt4 st4 tap4 vbench 0 bench_edge
vt3 st3 0 {vdd}
xt3 st3 tap3 vbench 0 bench_edge
vt2 st2 0 {vdd}
xt2 st2 tap2 vbench 0 bench_edge
vt1 st1 0 {vdd}
xt1 st1 tap1 vbench 0 bench_edge
vt0 st0 0 0
xt0 st0 tap0 vbench 0 bench_edge
xladder tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 ref mid center vdd 0 ladder

* samplers at 1 GHz, first rising edge at 0.05 ns
vclk sclk 0 pulse(0 {vdd} 0.05n 30p 30p 0.47n 1n)
xclk sclk clk vbench 0 bench_clock
vlower slower 0 0
xlower slower lower vbench 0 bench_edge
xsampler sig mid ref clk lower out vdd 0 scan_sampler

* the decimator reads the decision
vword sword 0 0
xword sword clk_word vbench 0 bench_edge
vrestart srestart 0 0
xrestart srestart restart vbench 0 bench_edge
xdecimator out clk clk_word restart kept vdd 0 decimator

.control
set num_threads=1
let half_step = vdd_run/304
let code100 = floor(0.1/(2*half_step) + 0.5)
let code200 = floor(0.2/(2*half_step) + 0.5)
let worst_error = 0
let worst_error_with_trim = 0
let worst_offset = 0

* Each run starts from an operating point that holds the ladder at its settled
* levels. The decision read is the second one, about 0.95 ns after its clock edge,
* when the decimator would take it. The first decision after the operating point
* resolves late at the slow corner and is not the one the scan sees.
foreach lower 0 1
  let lower_level = vdd_run*$lower
  alter vlower = $&lower_level

  * trim: sense mux on the ladder middle, the tap stepped in half steps from
  * the middle, keeping the lowest code at which the decision is 0
  alter vsel1 = $&vdd_run
  let trim = 0
  let searching = 1
  let direction = 0
  while searching > 0
    let rest = 78 + trim
    foreach bit 0 1 2 3 4 5 6 7
      let level = vdd_run*(rest - 2*floor(rest/2))
      alter vt$bit = $&level
      let rest = floor(rest/2)
    end
    tran 10p 2.2n
    let last = v(out)[length(v(out)) - 1]
    set decision = "$&last"
    destroy all
    let decision = $decision gt vdd_run/2
    if direction = 0
      let direction = 2*decision - 1
    end
    if direction > 0
      if decision > 0
        let trim = trim + 1
      else
        let searching = 0
      end
    else
      if decision > 0
        let trim = trim + 1
        let searching = 0
      else
        let trim = trim - 1
      end
    end
    if abs(trim) > 6
      let searching = 0
    end
  end
  print trim

  * scan codes on this sampler's side: 0, nearest 100 mV, nearest 200 mV, span end
  alter vsel1 = 0
  let sign = 1 - 2*$lower
  let estimate = (0.5 - trim)*half_step
  let offset_at_zero = 0
  foreach step 0 1 2 3
    let code = 0
    if $step = 1
      let code = sign*code100
    end
    if $step = 2
      let code = sign*code200
    end
    if $step = 3
      let code = sign*36
    end
    let rest = 78 + trim + 2*code
    foreach bit 0 1 2 3 4 5 6 7
      let level = vdd_run*(rest - 2*floor(rest/2))
      alter vt$bit = $&level
      let rest = floor(rest/2)
    end
    op
    let tap_now = v(ref)
    let middle_now = v(mid)
    set tap = "$&tap_now"
    set middle = "$&middle_now"
    destroy all
    let tap_level = $tap
    let middle = $middle

    * Halve a one-half-step window about the tap plus the offset found at zero.
    * At zero the trim leaves the flip between the middle and one half step above
    * it. When every decision in a window agrees, its edge is tried, and the
    * window moves on if the flip lies beyond it.
    let centre = tap_level + estimate
    let found = 0
    let tries = 0
    while found = 0
      let low = centre - half_step/2
      let high = centre + half_step/2
      let ones = 0
      let zeros = 0
      while high - low > 0.15*half_step
        let pad_level = (low + high)/2
        alter vpadp = $&pad_level
        tran 10p 2.2n
        let last = v(out)[length(v(out)) - 1]
        set decision = "$&last"
        destroy all
        if $decision gt vdd_run/2
          let high = pad_level
          let ones = ones + 1
        else
          let low = pad_level
          let zeros = zeros + 1
        end
      end
      let found = 1
      if ones = 0
        let edge = centre + half_step/2
      end
      if zeros = 0
        let edge = centre - half_step/2
      end
      if ones*zeros = 0
        alter vpadp = $&edge
        tran 10p 2.2n
        let last = v(out)[length(v(out)) - 1]
        set decision = "$&last"
        destroy all
        if ones = 0
          if $decision lt vdd_run/2
            let found = 0
            let centre = centre + half_step
          end
        else
          if $decision gt vdd_run/2
            let found = 0
            let centre = centre - half_step
          end
        end
      end
      let tries = tries + 1
      if tries > 8
        let found = 2
      end
    end
    let flip = (low + high)/2
    if found > 1
      let flip = tap_level + 1
    end
    let offset = flip - tap_level
    if $step = 0
      let offset_at_zero = offset
      let estimate = offset
      let trimmed_mv = (flip - middle)*1e3
      print trimmed_mv
      if abs(trimmed_mv) > worst_offset
        let worst_offset = abs(trimmed_mv)
      end
    end

    * the ladder's threshold between the same taps, and from the untrimmed tap
    let error = offset - offset_at_zero
    let error_with_trim = flip - (tap_level - trim*half_step)
    let threshold_mv = (flip - middle)*1e3
    let ladder_mv = (tap_level - middle)*1e3
    print code threshold_mv ladder_mv
    if abs(error) > worst_error
      let worst_error = abs(error)
    end
    if abs(error_with_trim) > worst_error_with_trim
      let worst_error_with_trim = abs(error_with_trim)
    end
  end
end

let threshold_error_mv = worst_error*1e3
let threshold_error_half_steps = worst_error/half_step
let threshold_error_with_trim_mv = worst_error_with_trim*1e3
let offset_trimmed_mv = worst_offset
print threshold_error_half_steps threshold_error_mv threshold_error_with_trim_mv offset_trimmed_mv
rusage all
.endc
.end
