Sense mux: each selection, bandwidth to the samplers, pad load and kickback, with the ladder and samplers around it
.param vdd=1.8
.param vcm={vdd/2}
.csparam vdd_run={vdd}
.options klu bypass=1
.include $ROOT/benches/common/edges.spice
.include $ROOT/spice/scan_sampler.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* pads: 50 ohm driver against the 50 ohm line, 200 fF of pad and ESD
vpadp spadp 0 dc {vcm + 0.3} ac 1
rpadp spadp pad_p 25
cpadp pad_p 0 200f
vsensep pad_p mux_p 0
vpadn spadn 0 dc {vcm - 0.3}
rpadn spadn pad_n 25
cpadn pad_n 0 200f

* The middle path's signal is put in series with the ladder's middle, whose
* 6 pF hold is an AC ground at these frequencies.
vmiddle mux_mid center dc 0 ac 0

* select bits
vsel1 ssel1 0 0
xsel1 ssel1 sel1 vbench 0 bench_edge
vsel0 ssel0 0 0
xsel0 ssel0 sel0 vbench 0 bench_edge

xmux mux_p pad_n mux_mid sel1 sel0 sig vdd 0 sense_mux

* ladder at the middle tap, index 78
xt7 0 tap7 vbench 0 bench_edge
xt6 vbench tap6 vbench 0 bench_edge
xt5 0 tap5 vbench 0 bench_edge
xt4 0 tap4 vbench 0 bench_edge
xt3 vbench tap3 vbench 0 bench_edge
xt2 vbench tap2 vbench 0 bench_edge
xt1 vbench tap1 vbench 0 bench_edge
xt0 0 tap0 vbench 0 bench_edge
xladder tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 ref mid center vdd 0 ladder

* samplers as the load, NMOS input selected, held in reset until 2 ns, then clocked at 1 GHz
vclk sclk 0 pulse(0 {vdd} 2.5n 30p 30p 0.47n 1n)
xclk sclk clk vbench 0 bench_clock
xlower 0 lower vbench 0 bench_edge
xsampler sig mid ref clk lower out vdd 0 scan_sampler

.control
set num_threads=1

* each selection against the source it should pass: 0 pad_p, 1 pad_n, 2 and 3 the middle
foreach code 0 1 2 3
  let bit1 = vdd_run*floor($code/2)
  let bit0 = vdd_run*($code - 2*floor($code/2))
  alter vsel1 = $&bit1
  alter vsel0 = $&bit0
  op
  let source = v(pad_p)
  if $code = 1
    let source = v(pad_n)
  end
  if $code > 1
    let source = v(center)
  end
  let error = (v(sig) - source)*1e3
  set error$code = "$&error"
  destroy all
end
let sel0_error_mv = $error0
let sel1_error_mv = $error1
let sel2_error_mv = $error2
let sel3_error_mv = $error3
print sel0_error_mv sel1_error_mv sel2_error_mv sel3_error_mv

* pad_p selected, at the levels an SST side reaches: VDD/4 and 3VDD/4 at
* 50 ohm, 45/190 and 145/190 of VDD at 45 ohm, and VDD/2, with pad_n at the
* complement
alter vsel1 = 0
alter vsel0 = 0
set bandwidth = 1e3
set load_worst = 0
foreach index 1 2 3 4 5
  let fraction = 0.5
  if $index = 1
    let fraction = 45/190
  end
  if $index = 2
    let fraction = 1/4
  end
  if $index = 4
    let fraction = 3/4
  end
  if $index = 5
    let fraction = 145/190
  end
  let pad_level = vdd_run*fraction
  let other_level = vdd_run - pad_level
  alter vpadp dc = $&pad_level
  alter vpadn dc = $&other_level
  ac dec 40 10meg 100g
  let gain = vdb(sig) - vdb(pad_p)
  meas ac corner_$index when gain=-3 fall=1
  let load = imag(i(vsensep)/v(pad_p))/(2*pi*frequency)
  meas ac load_on_$index find load at=1g
  let corner_ghz = corner_$index/1e9
  let load_on_ff = load_on_$index*1e15
  print pad_level corner_ghz load_on_ff
  if corner_ghz < $bandwidth
    set bandwidth = "$&corner_ghz"
  end
  if load_on_ff > $load_worst
    set load_worst = "$&load_on_ff"
  end
  destroy all
end

* ladder middle selected, as in the trim, with the pads idle at VDD/4 and 3VDD/4
let pad_level = vdd_run/4
let other_level = 3*vdd_run/4
alter vpadp dc = $&pad_level
alter vpadn dc = $&other_level
alter vsel1 = $&vdd_run
alter @vpadp[acmag] = 0
alter @vmiddle[acmag] = 1
ac dec 40 10meg 100g
let gain = vdb(sig) - vdb(mux_mid)
meas ac corner_middle when gain=-3 fall=1
let middle_ghz = corner_middle/1e9
print middle_ghz
if middle_ghz < $bandwidth
  set bandwidth = "$&middle_ghz"
end
destroy all
alter @vmiddle[acmag] = 0
alter @vpadp[acmag] = 1
alter vsel1 = 0

let bandwidth_ghz = $bandwidth
let pad_load_on_ff = $load_worst
print bandwidth_ghz pad_load_on_ff

* pad_n selected: what the idle switch leaves on pad_p, worst of its two levels
alter vsel0 = $&vdd_run
set load_off = 0
foreach quarter 1 3
  let pad_level = vdd_run*$quarter/4
  let other_level = vdd_run - pad_level
  alter vpadp dc = $&pad_level
  alter vpadn dc = $&other_level
  ac dec 40 10meg 100g
  let load = imag(i(vsensep)/v(pad_p))/(2*pi*frequency)
  meas ac load_idle_$quarter find load at=1g
  let load_idle_ff = load_idle_$quarter*1e15
  if load_idle_ff > $load_off
    set load_off = "$&load_idle_ff"
  end
  destroy all
end
let pad_load_off_ff = $load_off
print pad_load_off_ff

* kickback of the clocked sampler, peak to peak over two cycles
alter vsel0 = 0
tran 5p 8n
linearize v(pad_p) v(sig) v(mid) v(ref) v(center) v(xladder.hold)
let pad = v(pad_p)[1200,1600]
let sampler_input = v(sig)[1200,1600]
let sampler_mid = v(mid)[1200,1600]
let sampler_ref = v(ref)[1200,1600]
let center_hold = v(center)[1200,1600]
let tap_hold = v(xladder.hold)[1200,1600]
let kickback_pad_mv = (vecmax(pad) - vecmin(pad))*1e3
let kickback_sampler_input_mv = (vecmax(sampler_input) - vecmin(sampler_input))*1e3
let kickback_sampler_mid_mv = (vecmax(sampler_mid) - vecmin(sampler_mid))*1e3
let kickback_sampler_ref_mv = (vecmax(sampler_ref) - vecmin(sampler_ref))*1e3
let kickback_center_hold_mv = (vecmax(center_hold) - vecmin(center_hold))*1e3
let kickback_tap_hold_mv = (vecmax(tap_hold) - vecmin(tap_hold))*1e3
print kickback_pad_mv kickback_sampler_input_mv kickback_sampler_mid_mv kickback_sampler_ref_mv
print kickback_center_hold_mv kickback_tap_hold_mv
rusage totcputime
.endc
.end
