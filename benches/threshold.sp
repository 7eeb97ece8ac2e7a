Scan sampler: trimmed threshold over the scan span against the ladder
.param vdd=1.8
.csparam vdd_run={vdd}
.options klu bypass=1
* No gmin or source stepping. At ff, -40 C, gmin stepping ended on a false
* operating point with the ladder's middle 39 mV low, and with the sampler and
* the decimator together source stepping fails at ff and takes minutes before
* ngspice falls back to its transient operating point anyway.
.options gminsteps=0 srcsteps=0
.include $ROOT/benches/common/edges.spice
.include $ROOT/spice/scan_sampler.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* pads: 50 ohm driver against the 50 ohm line, 200 fF of pad and ESD
* An idle pad carries 1010 data at the driver's levels with de-emphasis off,
* VDD/4 and 3VDD/4 at the corner's supply, with 100 ps edges at 0.3, 0.8, 1.3
* and 1.8 ns, and is low at both decisions. The scanned pad holds its trial
* level.
vpadp spadp 0 pulse({vdd/4} {3*vdd/4} 0.25n 100p 100p 0.4n 1n)
rpadp spadp pad_p 25
cpadp pad_p 0 200f
vpadn spadn 0 pulse({3*vdd/4} {vdd/4} 0.25n 100p 100p 0.4n 1n)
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

* samplers at 1 GHz, first rising edge at 0.05 ns, through an inv_4 like the
* phase mux's output stage
vclk sclk 0 pulse(0 {vdd} 0.05n 30p 30p 0.47n 1n)
xclk sclk clk vbench 0 bench_edge
vlower slower 0 0
xlower slower lower vbench 0 bench_edge
xsampler sig mid ref clk lower out vdd 0 scan_sampler

* Both decision latches start at 0. Left to the operating point they sat at
* their balance point, and a weak first decision then pulled them either way.
.ic v(xsampler.outp_n)=0 v(xsampler.outn_n)={vdd} v(xsampler.outp_p)=0 v(xsampler.outn_p)={vdd}

* the decimator reads the decision
vword sword 0 0
xword sword clk_word vbench 0 bench_edge
vrestart srestart 0 0
xrestart srestart restart vbench 0 bench_edge
xdecimator out clk clk_word restart kept vdd 0 decimator

.control
set num_threads=1
let half_step = vdd_run/304
let pad_low = vdd_run/4
let pad_high = 3*vdd_run/4
let code100 = floor(0.1/(2*half_step) + 0.5)
let code200 = floor(0.2/(2*half_step) + 0.5)
let worst_error = 0
let worst_ratio_error = 0
let worst_offset = 0
let failed = 0

* Each decision is its own run from an operating point, which holds the ladder
* at its settled levels. The decision read is the second one, at 2.2 ns, when
* the decimator would take it. Without noise every decision of a point is the
* same, so this one stands for the majority of eight that the logic takes.
foreach lower 0 1
  let lower_level = vdd_run*$lower
  alter vlower = $&lower_level

  * trim with the sense mux on the ladder middle, as the scan controller does
  alter vsel1 = $&vdd_run
  alter @vpadp[pulse] = [ $&pad_low $&pad_high 0.25n 100p 100p 0.4n 1n ]
  alter @vpadn[pulse] = [ $&pad_high $&pad_low 0.25n 100p 100p 0.4n 1n ]
  let trial = 0
  let first = 1
  let searching = 1
  while searching > 0
    let rest = 78 + trial
    foreach bit 0 1 2 3 4 5 6 7
      let level = vdd_run*(rest - 2*floor(rest/2))
      alter vt$bit = $&level
      let rest = floor(rest/2)
    end
    tran 20p 2.2n
    let last = v(out)[length(v(out)) - 1]
    set decision = "$&last"
    destroy all
    let decision = $decision gt vdd_run/2
    if first > 0
      let first = 0
      let reference = decision
    else
      if decision ne reference
        let searching = 0
      end
    end
    if searching > 0
      let trial = trial + 2*reference - 1
      if abs(trial) > 31
        let searching = 0
        let failed = 1
      end
    end
  end
  let trim = trial + 1 - reference
  print trim

  * scan codes on this sampler's side: 0, nearest 100 mV, nearest 200 mV, span end
  alter vsel1 = 0
  alter @vpadn[pulse] = [ $&pad_high $&pad_low 0.75n 100p 100p 0.4n 1n ]
  let sign = 1 - 2*$lower
  let offset_at_zero = 0
  let estimate = half_step/2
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

    * Halve a one-half-step window about the tap plus the offset found at
    * zero, down to 1/32 of a half step, so that a figure moves in steps of
    * 0.03 half steps against the limit of 0.5. The tap and the middle are
    * read from the first run's operating point. When every decision in a
    * window agrees, its edge is tried, and the window moves on if the flip
    * lies beyond it.
    let tap_level = vdd_run*(74 + 78 + trim + 2*code)/304
    let tap_ratio = tap_level
    let measured = 0
    let centre = tap_level + estimate
    let found = 0
    let tries = 0
    while found = 0
      let low = centre - half_step/2
      let high = centre + half_step/2
      let ones = 0
      let zeros = 0
      while high - low > 0.05*half_step
        let pad_level = (low + high)/2
        alter @vpadp[pulse] = [ $&pad_level $&pad_level 0.25n 100p 100p 10n 20n ]
        tran 20p 2.2n
        let last = v(out)[length(v(out)) - 1]
        let tap_now = v(ref)[0]
        let middle_now = v(mid)[0]
        set decision = "$&last"
        set tap = "$&tap_now"
        set middle = "$&middle_now"
        destroy all
        if measured = 0
          let measured = 1
          let shift = $tap - tap_level
          let tap_level = $tap
          let middle = $middle
          let low = low + shift
          let high = high + shift
          let centre = centre + shift
        end
        let inside = (pad_level gt low) * (pad_level lt high)
        if inside > 0
          if $decision gt vdd_run/2
            let high = pad_level
            let ones = ones + 1
          else
            let low = pad_level
            let zeros = zeros + 1
          end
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
        alter @vpadp[pulse] = [ $&edge $&edge 0.25n 100p 100p 10n 20n ]
        tran 20p 2.2n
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
        let failed = 1
      end
    end
    let flip = (low + high)/2
    let offset = flip - tap_level
    let drift = tap_level - tap_ratio

    * Held taps with the scanned pad low, where its idle middle path leaks
    * from the ladder's middle. A pad spends about half its time there, and
    * the hold and the middle settle over about 150 ns, far slower than a
    * bit, so a transient of a few bits cannot show it.
    alter @vpadp[pulse] = [ $&pad_low $&pad_low 0.25n 100p 100p 10n 20n ]
    op
    let tap_low_now = v(ref)
    set tap_low = "$&tap_low_now"
    destroy all
    let drift_low = $tap_low - tap_ratio
    if $step = 0
      let offset_at_zero = offset
      let drift_at_zero = drift
      let drift_low_at_zero = drift_low
      let estimate = offset
      let trimmed_mv = (flip - middle)*1e3
      print trimmed_mv
      if abs(trimmed_mv) > worst_offset
        let worst_offset = abs(trimmed_mv)
      end
    end

    * The held taps, read at the operating point, against the ladder's ratio
    * between the same taps. Leakage into the ladder shows here and not in
    * the error against the held taps.
    let error = offset - offset_at_zero
    let ratio_error = error + drift - drift_at_zero
    let ratio_error_low = error + drift_low - drift_low_at_zero
    let threshold_mv = (flip - middle)*1e3
    let ladder_mv = (tap_level - middle)*1e3
    let tap_shift_mv = (drift - drift_at_zero)*1e3
    let tap_shift_low_mv = (drift_low - drift_low_at_zero)*1e3
    print code threshold_mv ladder_mv tap_shift_mv tap_shift_low_mv
    if abs(error) > worst_error
      let worst_error = abs(error)
    end
    if abs(ratio_error) > worst_ratio_error
      let worst_ratio_error = abs(ratio_error)
    end
    if abs(ratio_error_low) > worst_ratio_error
      let worst_ratio_error = abs(ratio_error_low)
    end
  end
end

* A trim off its range or a flip never found reads as 1 V.
if failed > 0
  let worst_error = 1
  let worst_ratio_error = 1
end

* The row takes the worse of the two, since a leak that moves the held taps
* moves the threshold the scan reports.
let worst = worst_error
if worst_ratio_error > worst
  let worst = worst_ratio_error
end
let threshold_error_half_steps = worst/half_step
let threshold_error_mv = worst*1e3
let held_error_half_steps = worst_error/half_step
let ratio_error_half_steps = worst_ratio_error/half_step
let offset_trimmed_mv = worst_offset
print threshold_error_half_steps threshold_error_mv held_error_half_steps ratio_error_half_steps offset_trimmed_mv
rusage all
.endc
.end
