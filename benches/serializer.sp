serializer bench: one PRBS7 period through the 8:1 serializer at 2 Gb/s
.param vdd=1.8
.param start_byte=0.06n
.param launch=0.3n
* Bypass and the lane's tolerances moved the skew and jitter by at most
* 0.04 ps at tt and ss and cut the run by a quarter.
.options klu bypass=1 vntol=1e-4 abstol=1e-9

.include $ROOT/benches/common/edges.spice
.include $ROOT/spice/clocking.spice
.include $ROOT/spice/serializer.spice

* supplies
vdd_main vdd_main 0 {vdd}
vdd_post vdd_post 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vbench vbench 0 {vdd}
vload vload 0 {vdd}

* bench clocks, each slower clock 30 ps behind the faster one
vclk1g source_clk1g 0 pulse(0 {vdd} 0 20p 20p 480p 1n)
vclk1g_b source_clk1g_b 0 pulse({vdd} 0 0 20p 20p 480p 1n)
vclk500 source_clk500 0 pulse(0 {vdd} 30p 20p 20p 980p 2n)
vclk250 source_clk250 0 pulse(0 {vdd} 60p 20p 20p 1980p 4n)
* Each clock drives one clock_buffer input, so it takes the shaper that the
* lane uses there.
xedge_clk1g source_clk1g clk1g_in vbench 0 bench_edge
xedge_clk1g_b source_clk1g_b clk1g_b_in vbench 0 bench_edge
xedge_clk500 source_clk500 clk500_in vbench 0 bench_edge
xedge_clk250 source_clk250 clk250_in vbench 0 bench_edge

* Bytes are launched a fixed time after each clk250 source edge. The last
* two bytes of the PRBS7 period go first, so the measured bits have a PRBS
* history in every latch, then the whole period from its first byte.
* d[0] of each byte is the first bit on the line.
vsource0 source0 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 24n 0 24.05n {vdd} 28n {vdd} 28.05n 0 32n 0 32.05n {vdd} 40n {vdd} 40.05n 0 48n 0 48.05n {vdd} 60n {vdd} 60.05n 0 64n 0 64.05n {vdd} 68n {vdd} 68.05n 0) td={start_byte+launch}
vsource1 source1 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 44n 0 44.05n {vdd} 48n {vdd} 48.05n 0 64n 0 64.05n {vdd}) td={start_byte+launch}
vsource2 source2 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 24n 0 24.05n {vdd} 28n {vdd} 28.05n 0 36n 0 36.05n {vdd} 40n {vdd} 40.05n 0 48n 0 48.05n {vdd} 56n {vdd} 56.05n 0 60n 0 60.05n {vdd} 68n {vdd} 68.05n 0) td={start_byte+launch}
vsource3 source3 0 pwl(0 0 4n 0 4.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 44n {vdd} 44.05n 0 48n 0 48.05n {vdd} 56n {vdd} 56.05n 0 68n 0 68.05n {vdd}) td={start_byte+launch}
vsource4 source4 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 20n {vdd} 20.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0 36n 0 36.05n {vdd} 48n {vdd} 48.05n 0 52n 0 52.05n {vdd} 64n {vdd} 64.05n 0) td={start_byte+launch}
vsource5 source5 0 pwl(0 {vdd} 16n {vdd} 16.05n 0 24n 0 24.05n {vdd} 28n {vdd} 28.05n 0 32n 0 32.05n {vdd} 36n {vdd} 36.05n 0 40n 0 40.05n {vdd} 44n {vdd} 44.05n 0 48n 0 48.05n {vdd}) td={start_byte+launch}
vsource6 source6 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 36n 0 36.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 68n {vdd} 68.05n 0) td={start_byte+launch}
vsource7 source7 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0 44n 0 44.05n {vdd} 60n {vdd} 60.05n 0 68n 0 68.05n {vdd}) td={start_byte+launch}
xedge0 source0 data0 vbench 0 bench_edge
xedge1 source1 data1 vbench 0 bench_edge
xedge2 source2 data2 vbench 0 bench_edge
xedge3 source3 data3 vbench 0 bench_edge
xedge4 source4 data4 vbench 0 bench_edge
xedge5 source5 data5 vbench 0 bench_edge
xedge6 source6 data6 vbench 0 bench_edge
xedge7 source7 data7 vbench 0 bench_edge

* clock distribution and both serializers
xclocking clk250_in clk500_in clk1g_in clk1g_b_in clk250 clk500 clk1g clk1g_b vdd_clock 0 clocking
xmain data7 data6 data5 data4 data3 data2 data1 data0 clk250 clk500 clk1g clk1g_b q q_b vdd_main 0 serializer
* The post serializer takes the same bytes. It is here as the second load on
* the shared clocks.
xpost data7 data6 data5 data4 data3 data2 data1 data0 clk250 clk500 clk1g clk1g_b post_q post_q_b vdd_post 0 serializer

* Each output drives the root predriver of one driver side through a short
* wire, and the root drives the eight branch predrivers over the trunk. The
* predrivers sit on their own supply so the serializer current stays clean.
.subckt side_input in vload vss
rwire in root 30
cwire_in in vss 2f
cwire_root root vss 2f
xroot root trunk vload vss predriver
* trunk wire and the eight branch predriver inputs, 4 fF and 11 fF each
cbranches trunk vss 120f
.ends side_input
xload_q q vload 0 side_input
xload_q_b q_b vload 0 side_input
xload_post_q post_q vload 0 side_input
xload_post_q_b post_q_b vload 0 side_input

.control
set num_threads=1
save v(q) v(q_b) v(clk1g) v(clk1g_b) v(clk250) v(data0) v(vdd_main) i(vdd_main) i(vdd_clock)
* A 10 ps step puts every crossing within 0.1 ps of a 5 ps run. At 20 ps the
* jitter read 2.6 ps high.
tran 10p 76n

* sent bits: the last bit of the period, which starts the run of seven ones,
* then the whole period from d[0] of its first byte
compose sent values
+ 1
+ 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
+ 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
+ 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0
+ 0 1 0 1 0 1 0 1
let nbits = length(sent)
meas tran supply find v(vdd_main) at=1n > /dev/null
let half = supply/2
let bit_time = 0.5e-9

* The last bit of the period goes out in the clk1g high half that begins at
* the 9 ns source edge. Its rise must fall inside that half, else the bytes
* are misaligned by a bit.
meas tran bit_clock when v(clk1g)=$&half rise=1 td=8.7n > /dev/null
let first_rise = -1
meas tran first_rise when v(q)=$&half rise=1 td=$&bit_clock > /dev/null
let offset = first_rise - bit_clock
let aligned = (offset ge 0) and (offset lt bit_time)
meas tran clk250_edge when v(clk250)=$&half rise=1 td=7.5n > /dev/null
let latency = first_rise - clk250_edge
meas tran data_edge when v(data0)=$&half cross=1 td=8n > /dev/null
let launch_after_clk250 = data_edge - clk250_edge

* bits at their centres, and q against q_b and the bit grid at every change
let errors = 0
let errors_b = 0
let missing = 0
let previous = 0
let change = 0
let rises = 0
let falls = 0
let skew_rise = 0
let skew_fall = 0
let skew_edge = 0
let early = 1
let late = -1
let skew_start = first_rise - 0.2e-9
let n = 0
while n < nbits
  let expected = sent[n]
  let sample = first_rise + (n + 0.5)*bit_time
  meas tran level_q find v(q) at=$&sample > /dev/null
  meas tran level_q_b find v(q_b) at=$&sample > /dev/null
  if (level_q gt half) ne expected
    let errors = errors + 1
  end
  if (level_q_b lt half) ne expected
    let errors_b = errors_b + 1
  end
  if expected ne previous
    let change = change + 1
    let time_q = -1
    let time_q_b = -1
    meas tran time_q when v(q)=$&half cross=$&change td=$&skew_start > /dev/null
    meas tran time_q_b when v(q_b)=$&half cross=$&change td=$&skew_start > /dev/null
    if (time_q lt 0) or (time_q_b lt 0)
      let missing = missing + 1
    end
    let skew = time_q - time_q_b
    if expected
      let skew_rise = skew_rise + skew
      let rises = rises + 1
    else
      let skew_fall = skew_fall + skew
      let falls = falls + 1
    end
    if abs(skew) gt skew_edge
      let skew_edge = abs(skew)
    end
    let residual = time_q - first_rise - n*bit_time
    if residual lt early
      let early = residual
    end
    if residual gt late
      let late = residual
    end
  end
  let previous = expected
  let n = n + 1
end
if (aligned eq 0) or (missing gt 0)
  let errors = nbits
  let errors_b = nbits
end
let skew_rise = skew_rise/rises
let skew_fall = skew_fall/falls

* last-stage clock pair, one cycle in steady state
let pair = v(clk1g) - v(clk1g_b)
meas tran pair_rise when pair=0 rise=1 td=40n > /dev/null
meas tran pair_fall when pair=0 fall=1 td=$&pair_rise > /dev/null
meas tran pair_next when pair=0 rise=2 td=40n > /dev/null
meas tran true_rise when v(clk1g)=$&half rise=1 td=40n > /dev/null
meas tran true_fall when v(clk1g)=$&half fall=1 td=$&true_rise > /dev/null
meas tran true_next when v(clk1g)=$&half rise=2 td=40n > /dev/null
meas tran complement_rise when v(clk1g_b)=$&half rise=1 td=40n > /dev/null
meas tran complement_fall when v(clk1g_b)=$&half fall=1 td=$&complement_rise > /dev/null
meas tran complement_next when v(clk1g_b)=$&half rise=2 td=40n > /dev/null
let duty = 100*(pair_fall - pair_rise)/(pair_next - pair_rise)
let duty_true = 100*(true_fall - true_rise)/(true_next - true_rise)
let duty_complement = 100*(complement_fall - complement_rise)/(complement_next - complement_rise)

* supply current over the bits
let window_end = first_rise + nbits*bit_time
meas tran current_main avg i(vdd_main) from=$&first_rise to=$&window_end > /dev/null
meas tran current_clock avg i(vdd_clock) from=$&first_rise to=$&window_end > /dev/null
let power_main = -current_main*supply
let power_clock = -current_clock*supply

let skew_ps = max(abs(skew_rise), abs(skew_fall))*1e12
let skew_rise_ps = skew_rise*1e12
let skew_fall_ps = skew_fall*1e12
let skew_edge_ps = skew_edge*1e12
let ddj_ps = (late - early)*1e12
let latency_ns = latency*1e9
let offset_ps = offset*1e12
let launch_ps = launch_after_clk250*1e12
let energy_pj = power_main*bit_time*1e12
let power_main_mw = power_main*1e3
let power_clock_mw = power_clock*1e3
echo "serializer_errors = $&errors"
echo "serializer_errors_q_b = $&errors_b"
echo "serializer_bits = $&nbits"
echo "serializer_latency_ns = $&latency_ns"
echo "first_bit_after_clk1g_ps = $&offset_ps"
echo "launch_after_clk250_ps = $&launch_ps"
echo "skew_ps = $&skew_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_edge_ps = $&skew_edge_ps"
echo "ddj_ps = $&ddj_ps"
echo "duty_pct = $&duty"
echo "duty_clk1g_pct = $&duty_true"
echo "duty_clk1g_b_pct = $&duty_complement"
echo "serializer_power_mw = $&power_main_mw"
echo "serializer_energy_pj_per_bit = $&energy_pj"
echo "clocking_power_mw = $&power_clock_mw"
rusage all
.endc
.end
