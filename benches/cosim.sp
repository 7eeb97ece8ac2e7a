Lane logic in ngspice through d_cosim and Icarus, PRBS7 onto the serializer inputs
.param vdd=1.8
.include $ROOT/benches/common/edges.spice

* supplies
vbench vbench 0 {vdd}
vground vss 0 0

* clk250 and reset from the bench
* Reset is released at 11 ns, clear of the clock edges at 10 and 14 ns.
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
xclock clock_source clk250 vbench vss bench_clock
cclock clk250 0 20f $ wire estimate
vreset reset_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 11n {vdd} 11.05n 0)
xreset reset_source rst vbench vss bench_edge
creset rst 0 5f $ wire estimate

* into the logic
* XSPICE bridges default to 1 ns delays and edges, so every model sets its own.
* One threshold for both bridge levels, because a clock that passes through
* an unknown state would give Icarus two rising edges.
ainput [rst clk250] [rst_logic clk250_logic] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic, one input vector {rst, clk250} and one output vector {post, main}
* d_cosim takes the bits of a Verilog vector most significant first.
alogic [rst_logic clk250_logic]
+ [post_logic7 post_logic6 post_logic5 post_logic4 post_logic3 post_logic2 post_logic1 post_logic0
+  main_logic7 main_logic6 main_logic5 main_logic4 main_logic3 main_logic2 main_logic1 main_logic0]
+ lane_logic
.model lane_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lane_logic.vvp"] delay=100p

* out of the logic
aoutput
+ [main_logic0 main_logic1 main_logic2 main_logic3 main_logic4 main_logic5 main_logic6 main_logic7
+  post_logic0 post_logic1 post_logic2 post_logic3 post_logic4 post_logic5 post_logic6 post_logic7]
+ [main_bridge0 main_bridge1 main_bridge2 main_bridge3 main_bridge4 main_bridge5 main_bridge6 main_bridge7
+  post_bridge0 post_bridge1 post_bridge2 post_bridge3 post_bridge4 post_bridge5 post_bridge6 post_bridge7]
+ bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* edges onto the serializer d inputs
xmain0 main_bridge0 main0 vbench vss bench_edge
xmain1 main_bridge1 main1 vbench vss bench_edge
xmain2 main_bridge2 main2 vbench vss bench_edge
xmain3 main_bridge3 main3 vbench vss bench_edge
xmain4 main_bridge4 main4 vbench vss bench_edge
xmain5 main_bridge5 main5 vbench vss bench_edge
xmain6 main_bridge6 main6 vbench vss bench_edge
xmain7 main_bridge7 main7 vbench vss bench_edge
xpost0 post_bridge0 post0 vbench vss bench_edge
xpost1 post_bridge1 post1 vbench vss bench_edge
xpost2 post_bridge2 post2 vbench vss bench_edge
xpost3 post_bridge3 post3 vbench vss bench_edge
xpost4 post_bridge4 post4 vbench vss bench_edge
xpost5 post_bridge5 post5 vbench vss bench_edge
xpost6 post_bridge6 post6 vbench vss bench_edge
xpost7 post_bridge7 post7 vbench vss bench_edge

* Each capacitor stands in for one serializer d input, a mux2_latch data
* gate with its wire, until that cell is netlisted.
cmain0 main0 0 10f
cmain1 main1 0 10f
cmain2 main2 0 10f
cmain3 main3 0 10f
cmain4 main4 0 10f
cmain5 main5 0 10f
cmain6 main6 0 10f
cmain7 main7 0 10f
cpost0 post0 0 10f
cpost1 post1 0 10f
cpost2 post2 0 10f
cpost3 post3 0 10f
cpost4 post4 0 10f
cpost5 post5 0 10f
cpost6 post6 0 10f
cpost7 post7 0 10f

.control
set num_threads=1

* 32 bytes after reset release: 4 lead-in bytes of alternating ones and
* zeros, then 28 bytes of PRBS7
let bytes = 32
let preamble = 4
let first_edge = 14n
let period = 4n
let step = 10p
tran 10p 146n 0 10p
linearize
let vhigh = mean(v(vbench))
let vhalf = vhigh / 2
let vsettle_high = 0.9 * vhigh
let vsettle_low = 0.1 * vhigh

* Nutmeg reads < and > as redirection, so every comparison uses lt and gt.

* expected PRBS7 from the all-ones seed, b[n] = b[n-6] xor b[n-7]
let count = 8 * bytes
let seq = unitvec(count + 7)
let k = 7
while k lt count + 7
  let seq[k] = abs(seq[k-6] - seq[k-7])
  let k = k + 1
end
let expect_main = vector(count) * 0
let k = 0
while k lt 8 * preamble
  let expect_main[k] = 1 - (k - 2 * floor(k / 2))
  let k = k + 1
end
while k lt count
  let expect_main[k] = seq[k - 8 * preamble + 7]
  let k = k + 1
end
let expect_post = vector(count) * 0
let k = 1
while k lt count
  let expect_post[k] = expect_main[k-1]
  let k = k + 1
end

* compare 1 ns before the next edge
* Matches are counted, so a sample that cannot be read counts as an error.
* The first rise and first fall of every bit are kept for the delay below.
let matched = 0
let checked = 0
let rise_edge = vector(16) * 0
let fall_edge = vector(16) * 0
let byte = 0
while byte lt bytes
  let sample = first_edge + byte * period + 3n
  let index = floor(sample / step + 0.5)
  let edge_time = first_edge + byte * period
  set mainbits = ""
  set postbits = ""
  let bit = 0
  while bit lt 8
    let n = 8 * byte + bit
    set main_node = main$&bit
    set post_node = post$&bit
    let got_main = v($main_node)[$&index] gt vhalf
    let got_post = v($post_node)[$&index] gt vhalf
    let matched = matched + (got_main eq expect_main[n]) + (got_post eq expect_post[n])
    let checked = checked + 2
    set mainbits = "$mainbits$&got_main"
    set postbits = "$postbits$&got_post"
    if byte gt 0
      let change_main = expect_main[n] - expect_main[n-8]
      let change_post = expect_post[n] - expect_post[n-8]
      if change_main gt 0 and rise_edge[bit] eq 0
        let rise_edge[bit] = edge_time
      end
      if change_main lt 0 and fall_edge[bit] eq 0
        let fall_edge[bit] = edge_time
      end
      if change_post gt 0 and rise_edge[bit + 8] eq 0
        let rise_edge[bit + 8] = edge_time
      end
      if change_post lt 0 and fall_edge[bit + 8] eq 0
        let fall_edge[bit + 8] = edge_time
      end
    end
    let bit = bit + 1
  end
  * bit strings start with bit 0, the first bit sent
  if byte lt 12
    echo "main_bits_$&byte = $mainbits"
    echo "post_bits_$&byte = $postbits"
  end
  let byte = byte + 1
end
let errors = checked - matched
echo "cosim_bits = $&checked"
echo "cosim_errors = $&errors"

* delay from clk250 at half supply to each d input at half supply and at 10% of its rail
* A window from 1 ns before to 1.5 ns after an edge holds one clean edge of
* each node, so the samples on the far side of a level are counted, not searched.
let worst_half = 0
let worst_settled = 0
let bit = 0
while bit lt 16
  let crossing = vector(6) * 0 - 1
  if bit lt 8
    set node = main$&bit
  else
    let post_bit = bit - 8
    set node = post$&post_bit
  end
  let kind = 0
  while kind lt 6
    if kind lt 3
      let edge_time = rise_edge[bit]
      let direction = 1
    else
      let edge_time = fall_edge[bit]
      let direction = -1
    end
    set wave = $node
    let level = vhalf
    if kind eq 0 or kind eq 3
      set wave = clk250
      let direction = 1
    end
    if kind eq 2
      let level = vsettle_high
    end
    if kind eq 5
      let level = vsettle_low
    end
    let low = floor((edge_time - 1n) / step + 0.5)
    let high = floor((edge_time + 1.5n) / step + 0.5)
    let window = v($wave)[$&low,$&high]
    let below = direction * window lt direction * level
    let before = floor(length(below) * mean(below) + 0.5)
    let index = low + before
    let v_before = v($wave)[$&index - 1]
    let v_after = v($wave)[$&index]
    let crossing[kind] = time[$&index - 1] + step * (level - v_before) / (v_after - v_before)
    let kind = kind + 1
  end
  * an unread crossing stays at -1 s and spoils the result on purpose
  if vecmin(crossing) lt 0
    let worst_half = 1
    let worst_settled = 1
  end
  let worst_half = max(worst_half, crossing[1] - crossing[0])
  let worst_half = max(worst_half, crossing[4] - crossing[3])
  let worst_settled = max(worst_settled, crossing[2] - crossing[0])
  let worst_settled = max(worst_settled, crossing[5] - crossing[3])
  let bit = bit + 1
end
let clk_to_d_half_ps = worst_half / 1p
let clk_to_d_settled_ps = worst_settled / 1p
echo "clk_to_d_half_ps = $&clk_to_d_half_ps"
echo "clk_to_d_settled_ps = $&clk_to_d_settled_ps"
.endc
.end
