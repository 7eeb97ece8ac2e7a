Corsift lane: PRBS7 from the logic through serializers, drivers, pads and channel to the far end

* Run by benches/lane.py, which writes the corner, the codes and the run length
* into the run folder (lane_settings.spice, lane_codes.spice, lane_ladder.spice)
* and measures lane.dat.
.include lane_settings.spice
.include ../spice/clocking.spice
.include ../spice/serializer.spice
.include ../spice/driver_side.spice
.include ../spice/replica.spice
.include ../spice/channel.spice
.include ../spice/scan_sampler.spice
.include ../spice/calibration.spice
.include common/edges.spice
.include common/far_end.spice

* bench timing
.param start=2n
.param word=8n
.param reset_release={start+2n}

* supplies
* The slice supply node is not named vdd. On an instance line of over a hundred
* nodes ngspice takes a node named like a parameter for that parameter.
* Supplies ramp up from zero and the run starts from zero (uic), since the lane
* with its latches and the logic finds no operating point in reasonable time.
vslice supply 0 pwl(0 0 1n {vdd})
vbench vbench 0 pwl(0 0 1n {vdd})
vground vss 0 0

* bench clocks
* Each slower clock lags the faster one by 30 ps, as a divider's clock to
* output would.
vclk1gs clk1gs 0 pulse(0 {vdd} {start} 30p 30p 470p 1n)
vclk1g_bs clk1g_bs 0 pulse(0 {vdd} {start+500p} 30p 30p 470p 1n)
vclk500s clk500s 0 pulse(0 {vdd} {start+30p} 30p 30p 970p 2n)
vclk250s clk250s 0 pulse(0 {vdd} {start+60p} 30p 30p 1970p 4n)
vclk125s clk125s 0 pulse(0 {vdd} {start+90p} 30p 30p 3970p 8n)
xclk1ge clk1gs clk1g_bench vbench vss bench_edge
xclk1g_be clk1g_bs clk1g_b_bench vbench vss bench_edge
xclk500e clk500s clk500_bench vbench vss bench_edge
xclk250e clk250s clk250_bench vbench vss bench_edge
xclk125e clk125s clk125_bench vbench vss bench_edge

* clock buffers
xclocks clk250_bench clk500_bench clk1g_bench clk1g_b_bench clk250 clk500 clk1g clk1g_b supply vss clocking

* phases of 1 GHz for the scan sampler, 62.5 ps apart
* Only the selected phase (4) runs. The others are held low, since every
* running phase adds four breakpoints a nanosecond to the whole lane, and the
* phase mux bench steps through all sixteen.
rph0 ph0 vss 1k
rph1 ph1 vss 1k
rph2 ph2 vss 1k
rph3 ph3 vss 1k
vph4s ph4s 0 pulse(0 {vdd} {start+250p} 30p 30p 470p 1n)
xph4e ph4s ph4 vbench vss bench_edge
rph5 ph5 vss 1k
rph6 ph6 vss 1k
rph7 ph7 vss 1k
rph8 ph8 vss 1k
rph9 ph9 vss 1k
rph10 ph10 vss 1k
rph11 ph11 vss 1k
rph12 ph12 vss 1k
rph13 ph13 vss 1k
rph14 ph14 vss 1k
rph15 ph15 vss 1k

* logic: 16:8 stage and PRBS7 generator in Icarus
* Reset is released between clk250 edges.
vresets resets 0 pwl(0 0 0.5n 0 0.55n {vdd} {reset_release} {vdd} {reset_release+50p} 0)
xresete resets rst vbench vss bench_edge

* into the logic
* XSPICE bridges default to 1 ns delays and edges, so every model sets its own.
ainput [rst clk250_bench] [rst_logic clk250_logic] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic, one input vector {rst, clk250} and one output vector {post, main}
alogic [rst_logic clk250_logic]
+ [post_logic7 post_logic6 post_logic5 post_logic4 post_logic3 post_logic2 post_logic1 post_logic0
+  main_logic7 main_logic6 main_logic5 main_logic4 main_logic3 main_logic2 main_logic1 main_logic0]
+ lane_logic
.model lane_logic d_cosim simulation="ivlng" sim_args=["./lane_logic.vvp"] delay=100p

* out of the logic
aoutput
+ [main_logic0 main_logic1 main_logic2 main_logic3 main_logic4 main_logic5 main_logic6 main_logic7
+  post_logic0 post_logic1 post_logic2 post_logic3 post_logic4 post_logic5 post_logic6 post_logic7]
+ [main_bridge0 main_bridge1 main_bridge2 main_bridge3 main_bridge4 main_bridge5 main_bridge6 main_bridge7
+  post_bridge0 post_bridge1 post_bridge2 post_bridge3 post_bridge4 post_bridge5 post_bridge6 post_bridge7]
+ bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* edges onto the serializer inputs
xmain0e main_bridge0 main0 vbench vss bench_edge
xmain1e main_bridge1 main1 vbench vss bench_edge
xmain2e main_bridge2 main2 vbench vss bench_edge
xmain3e main_bridge3 main3 vbench vss bench_edge
xmain4e main_bridge4 main4 vbench vss bench_edge
xmain5e main_bridge5 main5 vbench vss bench_edge
xmain6e main_bridge6 main6 vbench vss bench_edge
xmain7e main_bridge7 main7 vbench vss bench_edge
xpost0e post_bridge0 post0 vbench vss bench_edge
xpost1e post_bridge1 post1 vbench vss bench_edge
xpost2e post_bridge2 post2 vbench vss bench_edge
xpost3e post_bridge3 post3 vbench vss bench_edge
xpost4e post_bridge4 post4 vbench vss bench_edge
xpost5e post_bridge5 post5 vbench vss bench_edge
xpost6e post_bridge6 post6 vbench vss bench_edge
xpost7e post_bridge7 post7 vbench vss bench_edge

* serializers
xser_main main7 main6 main5 main4 main3 main2 main1 main0 clk250 clk500 clk1g clk1g_b d_main d_main_b supply vss serializer
xser_post post7 post6 post5 post4 post3 post2 post1 post0 clk250 clk500 clk1g clk1g_b d_post d_post_b supply vss serializer

* driver sides
* The post tap's inversion comes from the post serializer's complement, so
* side P takes main q and post q_b, side N main q_b and post q. Both share the
* tap, pull-up and pull-down codes.
xside_p d_main d_post_b
+ tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48
+ tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ up63 up62 up61 up60 up59 up58 up57 up56 up55 up54 up53 up52 up51 up50 up49 up48
+ up47 up46 up45 up44 up43 up42 up41 up40 up39 up38 up37 up36 up35 up34 up33 up32
+ up31 up30 up29 up28 up27 up26 up25 up24 up23 up22 up21 up20 up19 up18 up17 up16
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down63 down62 down61 down60 down59 down58 down57 down56 down55 down54 down53 down52 down51 down50 down49 down48
+ down47 down46 down45 down44 down43 down42 down41 down40 down39 down38 down37 down36 down35 down34 down33 down32
+ down31 down30 down29 down28 down27 down26 down25 down24 down23 down22 down21 down20 down19 down18 down17 down16
+ down15 down14 down13 down12 down11 down10 down9 down8 down7 down6 down5 down4 down3 down2 down1 down0
+ pad_p supply vss driver_side
xside_n d_main_b d_post
+ tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48
+ tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ up63 up62 up61 up60 up59 up58 up57 up56 up55 up54 up53 up52 up51 up50 up49 up48
+ up47 up46 up45 up44 up43 up42 up41 up40 up39 up38 up37 up36 up35 up34 up33 up32
+ up31 up30 up29 up28 up27 up26 up25 up24 up23 up22 up21 up20 up19 up18 up17 up16
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down63 down62 down61 down60 down59 down58 down57 down56 down55 down54 down53 down52 down51 down50 down49 down48
+ down47 down46 down45 down44 down43 down42 down41 down40 down39 down38 down37 down36 down35 down34 down33 down32
+ down31 down30 down29 down28 down27 down26 down25 down24 down23 down22 down21 down20 down19 down18 down17 down16
+ down15 down14 down13 down12 down11 down10 down9 down8 down7 down6 down5 down4 down3 down2 down1 down0
+ pad_n supply vss driver_side

* tap, pull-up and pull-down codes
* The pull-up and pull-down codes each step up by one unit at code_step, on a
* word boundary at the pad.
.include lane_codes.spice

* channel and far end
xchannel pad_p pad_n far_p far_n channel
xfar far_p far_n vss far_end

* eye monitor on pad_p, eye centre, threshold code 0
* sense mux select 0: pad_p
rmsel1 msel1 vss 1k
rmsel0 msel0 vss 1k
xsense pad_p pad_n ladder_center msel1 msel0 sense_out supply vss sense_mux

* tap index 78, the ladder middle (threshold code 0, no trim)
* The ladder's select bits are named ltap, since tap is the driver's tap code.
rltap7 ltap7 vss 1k
rltap6 ltap6 vbench 1k
rltap5 ltap5 vss 1k
rltap4 ltap4 vss 1k
rltap3 ltap3 vbench 1k
rltap2 ltap2 vbench 1k
rltap1 ltap1 vbench 1k
rltap0 ltap0 vss 1k
xladder ltap7 ltap6 ltap5 ltap4 ltap3 ltap2 ltap1 ltap0 ladder_ref ladder_mid ladder_center supply vss ladder

* phase code 4, which puts the rising edge of clk_s near the middle of a pad bit
rpsel3 psel3 vss 1k
rpsel2 psel2 vbench 1k
rpsel1 psel1 vss 1k
rpsel0 psel0 vss 1k
rgate gate vbench 1k
xphase ph15 ph14 ph13 ph12 ph11 ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ psel3 psel2 psel1 psel0 gate clk_s supply vss phase_mux

* NMOS-input sampler selected
rlower sampler_lower vss 1k
xsampler sense_out ladder_mid ladder_ref clk_s sampler_lower scan_p supply vss scan_sampler

vrestarts restarts 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xrestarte restarts restart vbench vss bench_edge
xdecimator scan_p clk_s clk125_bench restart scan_word supply vss decimator

* eye monitor start
* The ladder's hold capacitors take hundreds of nanoseconds to charge through
* the string, longer than the run, while on a chip they settle long before
* bring-up reaches the scan. So the string starts at its own levels
* (lane_ladder.spice) and, at tap index 78, every hold node and reference at
* the middle.
.include lane_ladder.spice
.ic v(xladder.hold)={vdd/2} v(ladder_center)={vdd/2}
.ic v(ladder_ref)={vdd/2} v(ladder_mid)={vdd/2}

* impedance calibration
* Replica and comparator at 125 MHz, the two branches alternating every word.
vsels sels 0 pulse(0 {vdd} {start+word/2} 50p 50p {word-50p} {2*word})
xsele sels cal_sel vbench vss bench_edge
xreplica
+ up63 up62 up61 up60 up59 up58 up57 up56 up55 up54 up53 up52 up51 up50 up49 up48
+ up47 up46 up45 up44 up43 up42 up41 up40 up39 up38 up37 up36 up35 up34 up33 up32
+ up31 up30 up29 up28 up27 up26 up25 up24 up23 up22 up21 up20 up19 up18 up17 up16
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down63 down62 down61 down60 down59 down58 down57 down56 down55 down54 down53 down52 down51 down50 down49 down48
+ down47 down46 down45 down44 down43 down42 down41 down40 down39 down38 down37 down36 down35 down34 down33 down32
+ down31 down30 down29 down28 down27 down26 down25 down24 down23 down22 down21 down20 down19 down18 down17 down16
+ down15 down14 down13 down12 down11 down10 down9 down8 down7 down6 down5 down4 down3 down2 down1 down0
+ rzq cal_sel cal_x cal_half supply vss replica
* precision resistor, 50 ohm times the replica scale of 16
rzq rzq 0 800
* comparator with its trim at code 0 and the null off, as in traffic
rcal_null cal_null vss 1k
rcal_trim5 cal_trim5 vss 1k
rcal_trim4 cal_trim4 vss 1k
rcal_trim3 cal_trim3 vss 1k
rcal_trim2 cal_trim2 vss 1k
rcal_trim1 cal_trim1 vss 1k
rcal_trim0 cal_trim0 vss 1k
xcalibration cal_x cal_half cal_null cal_trim5 cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0
+ clk125_bench cal_p cal_n supply vss cal_comparator

* simulation
* Bypass skips the evaluation of devices whose terminals have not moved, which
* most of the replica and ladder are in a run at fixed codes.
.option klu bypass=1

* Keep only what is measured. Every node of the lane at every step would take
* gigabytes.
.save v(far_p) v(far_n) v(pad_p) v(pad_n) i(vslice) v(scan_p) v(clk_s) v(scan_word) v(clk125_bench) v(cal_p)
.save v(ladder_mid)

* The step is capped at 10 ps, half the delay of one channel section. With
* larger steps the trapezoidal rule smears the channel's edges, and at 40 ps
* the far-end eye read 21 mV lower and 0.04 UI wider than at 5 ps.
.tran 5p {stop_time} 0 10p uic

.control
set num_threads=1
run
rusage all
let far = v(far_p) - v(far_n)
let pad = v(pad_p) - v(pad_n)
let supply = i(vslice)
set wr_singlescale
set wr_vecnames
wrdata lane.dat far pad supply v(scan_p) v(clk_s) v(scan_word) v(clk125_bench) v(cal_p) v(ladder_mid)
.endc

.end
