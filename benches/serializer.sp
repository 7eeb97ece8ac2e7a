serializer bench: 20 bytes of PRBS7 through the 8:1 serializer at 2 Gb/s
.param vdd=1.8
.param start_byte=8.06n
.param launch=0.3n
.options klu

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
xedge_clk1g source_clk1g clk1g_in vbench 0 bench_clock
xedge_clk1g_b source_clk1g_b clk1g_b_in vbench 0 bench_clock
xedge_clk500 source_clk500 clk500_in vbench 0 bench_clock
xedge_clk250 source_clk250 clk250_in vbench 0 bench_clock

* Bytes are launched a fixed time after each clk250 source edge, from the
* third edge on, so two bytes of zeros flush the latches first.
* d[0] of each byte is the first bit on the line.
vsource0 source0 0 pwl(0 0 0.05n {vdd} 4n {vdd} 4.05n 0 16n 0 16.05n {vdd} 20n {vdd} 20.05n 0 24n 0 24.05n {vdd} 32n {vdd} 32.05n 0 40n 0 40.05n {vdd} 52n {vdd} 52.05n 0 56n 0 56.05n {vdd} 60n {vdd} 60.05n 0 64n 0 64.05n {vdd} 68n {vdd} 68.05n 0 76n 0 76.05n {vdd}) td={start_byte+launch}
vsource1 source1 0 pwl(0 0 0.05n {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd} 32n {vdd} 32.05n 0 36n 0 36.05n {vdd} 40n {vdd} 40.05n 0 56n 0 56.05n {vdd} 68n {vdd} 68.05n 0) td={start_byte+launch}
vsource2 source2 0 pwl(0 0 0.05n {vdd} 4n {vdd} 4.05n 0 16n 0 16.05n {vdd} 20n {vdd} 20.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0 40n 0 40.05n {vdd} 48n {vdd} 48.05n 0 52n 0 52.05n {vdd} 60n {vdd} 60.05n 0 64n 0 64.05n {vdd} 68n {vdd} 68.05n 0 72n 0 72.05n {vdd}) td={start_byte+launch}
vsource3 source3 0 pwl(0 0 0.05n {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 36n {vdd} 36.05n 0 40n 0 40.05n {vdd} 48n {vdd} 48.05n 0 60n 0 60.05n {vdd} 68n {vdd} 68.05n 0 72n 0 72.05n {vdd} 76n {vdd} 76.05n 0) td={start_byte+launch}
vsource4 source4 0 pwl(0 0 0.05n {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 40n {vdd} 40.05n 0 44n 0 44.05n {vdd} 56n {vdd} 56.05n 0 64n 0 64.05n {vdd} 72n {vdd} 72.05n 0) td={start_byte+launch}
vsource5 source5 0 pwl(0 0 0.05n {vdd} 8n {vdd} 8.05n 0 16n 0 16.05n {vdd} 20n {vdd} 20.05n 0 24n 0 24.05n {vdd} 28n {vdd} 28.05n 0 32n 0 32.05n {vdd} 36n {vdd} 36.05n 0 40n 0 40.05n {vdd} 68n {vdd} 68.05n 0) td={start_byte+launch}
vsource6 source6 0 pwl(0 0 0.05n {vdd} 4n {vdd} 4.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0 52n 0 52.05n {vdd} 60n {vdd} 60.05n 0 76n 0 76.05n {vdd}) td={start_byte+launch}
vsource7 source7 0 pwl(0 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 36n 0 36.05n {vdd} 52n {vdd} 52.05n 0 60n 0 60.05n {vdd} 64n {vdd} 64.05n 0 76n 0 76.05n {vdd}) td={start_byte+launch}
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

* Pre-driver inputs of 64 legs on each output, about 150 fF with the wire.
* They sit on their own supply so the serializer current stays clean.
xload_q q 0 0 vload vload load_q sky130_fd_sc_hd__inv_1 m=64
xload_q_b q_b 0 0 vload vload load_q_b sky130_fd_sc_hd__inv_1 m=64
xload_post_q post_q 0 0 vload vload load_post_q sky130_fd_sc_hd__inv_1 m=64
xload_post_q_b post_q_b 0 0 vload vload load_post_q_b sky130_fd_sc_hd__inv_1 m=64
cwire_q q 0 10f
cwire_q_b q_b 0 10f
cwire_post_q post_q 0 10f
cwire_post_q_b post_q_b 0 10f

.control
set num_threads=1
tran 5p 92n

* sent bits, d[0] of byte 0 first
compose sent values
+ 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
+ 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
+ 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0
+ 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1
let nbits = length(sent)
meas tran supply find v(vdd_main) at=1n > /dev/null
let half = supply/2

* first rise of q is the start of bit 0
let first_rise = -1
meas tran first_rise when v(q)=$&half rise=1 td=8.5n > /dev/null
meas tran clk250_edge when v(clk250)=$&half rise=1 td=7.5n > /dev/null
let latency = first_rise - clk250_edge
meas tran data_edge when v(data0)=$&half rise=1 > /dev/null
let launch_after_clk250 = data_edge - clk250_edge

* Bit 0 goes out in the clk1g low half that begins at the 9.5 ns source
* edge. It must start 0.1 to 0.6 ns after that edge reaches the serializer,
* else the byte is misaligned by a bit.
meas tran bit_zero_clock when v(clk1g)=$&half fall=1 td=9.2n > /dev/null
let offset = first_rise - bit_zero_clock
let aligned = (offset ge 0.1e-9) and (offset lt 0.6e-9)

* sample q and q_b at bit centres
let errors = 0
let errors_b = 0
let transitions = 0
let previous = 0
let n = 0
while n < nbits
  let expected = sent[n]
  let sample = first_rise + 0.25e-9 + n*0.5e-9
  meas tran level_q find v(q) at=$&sample > /dev/null
  meas tran level_q_b find v(q_b) at=$&sample > /dev/null
  if (level_q gt half) ne expected
    let errors = errors + 1
  end
  if (level_q_b lt half) ne expected
    let errors_b = errors_b + 1
  end
  if expected ne previous
    let transitions = transitions + 1
  end
  let previous = expected
  let n = n + 1
end
if aligned eq 0
  let errors = nbits
  let errors_b = nbits
end

* q against q_b at every transition, and each q crossing against the bit grid
let skew_worst = 0
let early = 1
let late = -1
let skew_start = first_rise - 0.2e-9
let c = 1
while c le transitions
  let time_q = -1
  let time_q_b = -1
  meas tran time_q when v(q)=$&half cross=$&c td=$&skew_start > /dev/null
  meas tran time_q_b when v(q_b)=$&half cross=$&c td=$&skew_start > /dev/null
  if (time_q lt 0) or (time_q_b lt 0)
    let skew_worst = 1
  end
  let skew = abs(time_q - time_q_b)
  if skew gt skew_worst
    let skew_worst = skew
  end
  let phase = (time_q - first_rise)/0.5e-9
  let residual = (phase - floor(phase + 0.5))*0.5e-9
  if residual lt early
    let early = residual
  end
  if residual gt late
    let late = residual
  end
  let c = c + 1
end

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

* supply current over the 160 bits
let window_end = first_rise + nbits*0.5e-9
meas tran current_main avg i(vdd_main) from=$&first_rise to=$&window_end > /dev/null
meas tran current_clock avg i(vdd_clock) from=$&first_rise to=$&window_end > /dev/null
let power_main = -current_main*supply
let power_clock = -current_clock*supply

let skew_ps = skew_worst*1e12
let jitter_ps = (late - early)*1e12
let latency_ns = latency*1e9
let offset_ps = offset*1e12
let launch_ps = launch_after_clk250*1e12
let energy_pj = power_main*0.5e-9*1e12
let power_main_mw = power_main*1e3
let power_clock_mw = power_clock*1e3
echo "serializer_errors = $&errors"
echo "serializer_errors_q_b = $&errors_b"
echo "serializer_bits = $&nbits"
echo "serializer_latency_ns = $&latency_ns"
echo "bit_zero_after_clk1g_ps = $&offset_ps"
echo "launch_after_clk250_ps = $&launch_ps"
echo "q_skew_ps = $&skew_ps"
echo "q_jitter_pp_ps = $&jitter_ps"
echo "duty_pct = $&duty"
echo "duty_clk1g_pct = $&duty_true"
echo "duty_clk1g_b_pct = $&duty_complement"
echo "serializer_power_mw = $&power_main_mw"
echo "serializer_energy_pj_per_bit = $&energy_pj"
echo "clocking_power_mw = $&power_clock_mw"
.endc
.end
