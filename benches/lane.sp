Corsift lane: PRBS7 from the logic through serializers, drivers, pads and channel to the far end

* Run by benches/lane.py, which writes the corner, the codes and the run length
* into the run folder (lane_settings.spice, lane_codes.spice, lane_ladder.spice)
* and measures lane.dat.
.include lane_settings.spice
.include ../spice/clocking.spice
.include ../spice/serializer.spice
.include ../spice/channel.spice
.include ../spice/scan_sampler.spice
.include common/edges.spice
.include common/far_end.spice

* bench timing
* Reset is released before the first clk250 edge, so the logic's first PRBS7
* byte leaves on the fifth clk250 edge, two words after start.
.param start=2n
.param word=8n
.param ui=500p
.param reset_release=1.5n
.param head_from={start+2*word}

* scan phase change, as the scan controller makes it
* The sampler's own clock rises 0.45 to 0.78 ns after its phase from ff to ss
* (bench shaper, phase mux, clock gate), so the code at the eye centre depends
* on the corner, and the run picks it once the sequence reaches the pad.
* The phase mux gates its output two falling edges of the running phase after
* the gate falls, so the select moves 3 ns after the gate, as in the phase mux
* bench. The gate falls before check_time, since the code is needed only at
* the select.
.param check_time={start+3*word}
.param gate_low={check_time-1.5n}
.param select_time={gate_low+3n}
.param gate_high={select_time+1n}

* supplies
* The slice supply node is not named vdd. On an instance line of over a hundred
* nodes ngspice takes a node named like a parameter for that parameter.
* Supplies ramp up from zero and the run starts from zero (uic), since the lane
* with its latches and the logic finds no operating point in reasonable time.
vslice supply 0 pwl(0 0 1n {vdd})
vbench vbench 0 pwl(0 0 1n {vdd})
vground vss 0 0

* bench clocks
* The clock sources are squared sines, vdd/2 (1 + tanh(k sin(wt))), since
* every corner of a PULSE source is a breakpoint after which ngspice cuts the
* step to a tenth and restarts at first order. k sets the same slope at the
* crossing as a 30 ps ramp, so every clock reaches its shaper with the same
* edge, and each slower clock still lags the faster one by 30 ps, as a
* divider's clock to output would. Behind the shaper the edges are those of the
* ramps, 2.3 ps later for every clock.
.param ramp=30p
bclk1gs clk1gs 0 v={vdd/2}*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+ramp/2})))))
bclk1g_bs clk1g_bs 0 v={vdd/2}*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+500p+ramp/2})))))
bclk500s clk500s 0 v={vdd/2}*(1+tanh({1/(3.14159265*5e8*ramp)}*sin(2*pi*5e8*(time-({start+30p+ramp/2})))))
bclk250s clk250s 0 v={vdd/2}*(1+tanh({1/(3.14159265*2.5e8*ramp)}*sin(2*pi*2.5e8*(time-({start+60p+ramp/2})))))
bclk125s clk125s 0 v={vdd/2}*(1+tanh({1/(3.14159265*1.25e8*ramp)}*sin(2*pi*1.25e8*(time-({start+90p+ramp/2})))))
xclk1ge clk1gs clk1g_bench vbench vss bench_edge
xclk1g_be clk1g_bs clk1g_b_bench vbench vss bench_edge
xclk500e clk500s clk500_bench vbench vss bench_edge
xclk250e clk250s clk250_bench vbench vss bench_edge
xclk125e clk125s clk125_bench vbench vss bench_edge

* clock buffers
xclocks clk250_bench clk500_bench clk1g_bench clk1g_b_bench clk250 clk500 clk1g clk1g_b supply vss clocking

* phases of 1 GHz for the scan sampler, 62.5 ps apart
* Only one phase runs at a time, code 4 until the phase change. Each phase is
* switched on and off by its own enable (0 or 1) in the middle of its low half,
* where the squared sine is flat at zero. The enables are set in the run.
.param phase_step=62.5p
.param idle={stop_time+1n}
bph0s ph0s 0 v={vdd/2}*v(ph0_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+0*phase_step+ramp/2})))))
bph1s ph1s 0 v={vdd/2}*v(ph1_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+1*phase_step+ramp/2})))))
bph2s ph2s 0 v={vdd/2}*v(ph2_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+2*phase_step+ramp/2})))))
bph3s ph3s 0 v={vdd/2}*v(ph3_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+3*phase_step+ramp/2})))))
bph4s ph4s 0 v={vdd/2}*v(ph4_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+4*phase_step+ramp/2})))))
bph5s ph5s 0 v={vdd/2}*v(ph5_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+5*phase_step+ramp/2})))))
bph6s ph6s 0 v={vdd/2}*v(ph6_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+6*phase_step+ramp/2})))))
bph7s ph7s 0 v={vdd/2}*v(ph7_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+7*phase_step+ramp/2})))))
bph8s ph8s 0 v={vdd/2}*v(ph8_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+8*phase_step+ramp/2})))))
bph9s ph9s 0 v={vdd/2}*v(ph9_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+9*phase_step+ramp/2})))))
bph10s ph10s 0 v={vdd/2}*v(ph10_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+10*phase_step+ramp/2})))))
bph11s ph11s 0 v={vdd/2}*v(ph11_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+11*phase_step+ramp/2})))))
bph12s ph12s 0 v={vdd/2}*v(ph12_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+12*phase_step+ramp/2})))))
bph13s ph13s 0 v={vdd/2}*v(ph13_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+13*phase_step+ramp/2})))))
bph14s ph14s 0 v={vdd/2}*v(ph14_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+14*phase_step+ramp/2})))))
bph15s ph15s 0 v={vdd/2}*v(ph15_on)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({start+15*phase_step+ramp/2})))))
vph0_on ph0_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph1_on ph1_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph2_on ph2_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph3_on ph3_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph4_on ph4_on 0 pwl(0 1 {idle} 1 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph5_on ph5_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph6_on ph6_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph7_on ph7_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph8_on ph8_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph9_on ph9_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph10_on ph10_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph11_on ph11_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph12_on ph12_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph13_on ph13_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph14_on ph14_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
vph15_on ph15_on 0 pwl(0 0 {idle} 0 {idle+50p} 0 {idle+1n} 0 {idle+1n+50p} 0)
xph0e ph0s ph0 vbench vss bench_edge
xph1e ph1s ph1 vbench vss bench_edge
xph2e ph2s ph2 vbench vss bench_edge
xph3e ph3s ph3 vbench vss bench_edge
xph4e ph4s ph4 vbench vss bench_edge
xph5e ph5s ph5 vbench vss bench_edge
xph6e ph6s ph6 vbench vss bench_edge
xph7e ph7s ph7 vbench vss bench_edge
xph8e ph8s ph8 vbench vss bench_edge
xph9e ph9s ph9 vbench vss bench_edge
xph10e ph10s ph10 vbench vss bench_edge
xph11e ph11s ph11 vbench vss bench_edge
xph12e ph12s ph12 vbench vss bench_edge
xph13e ph13s ph13 vbench vss bench_edge
xph14e ph14s ph14 vbench vss bench_edge
xph15e ph15s ph15 vbench vss bench_edge

* logic: 16:8 stage and PRBS7 generator in Icarus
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
* Codes that step take their edge from step_rise or step_fall, which the run
* places on a word boundary at the pad.
.param code_step={idle}
vstep_rise step_rise 0 pwl(0 0 {code_step} 0 {code_step+50p} {vdd})
vstep_fall step_fall 0 pwl(0 {vdd} {code_step} {vdd} {code_step+50p} 0)
.include lane_codes.spice

* channel and far end
xchannel pad_p pad_n far_p far_n channel
xfar far_p far_n vss far_end

* eye monitor on pad_p, threshold code 0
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

* phase select, code 4 until the run sets the code at the eye centre
* Gate low, select 3 ns later and gate high 1 ns after that, as in the phase
* mux bench.
vpsel3s psel3s 0 pwl(0 0 {select_time} 0 {select_time+50p} 0)
vpsel2s psel2s 0 pwl(0 {vdd} {select_time} {vdd} {select_time+50p} {vdd})
vpsel1s psel1s 0 pwl(0 0 {select_time} 0 {select_time+50p} 0)
vpsel0s psel0s 0 pwl(0 0 {select_time} 0 {select_time+50p} 0)
vgates gates 0 pwl(0 0 0.5n 0 0.55n {vdd} {gate_low} {vdd} {gate_low+50p} 0 {gate_high} 0 {gate_high+50p} {vdd})
xpsel3e psel3s psel3 vbench vss bench_edge
xpsel2e psel2s psel2 vbench vss bench_edge
xpsel1e psel1s psel1 vbench vss bench_edge
xpsel0e psel0s psel0 vbench vss bench_edge
xgatee gates gate vbench vss bench_edge
xphase ph15 ph14 ph13 ph12 ph11 ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ psel3 psel2 psel1 psel0 gate clk_s supply vss phase_mux

* NMOS-input sampler selected
rlower sampler_lower vss 1k
xsampler sense_out ladder_mid ladder_ref clk_s sampler_lower scan_p supply vss scan_sampler

* The decimator restarts at bring-up and again while the gate is low.
vrestarts restarts 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 {select_time} 0 {select_time+50p} {vdd} {gate_high} {vdd} {gate_high+50p} 0)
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
* The replica and calibration comparator are left out of this deck and their
* energy is taken in runs of their own (benches/lane.py). They are 1,411 of
* the lane's transistors, sit on the ideal slice supply and drive nothing the
* lane measures, so here they only cost time: a 16 ns cut of the typical lane
* took 263 CPU s without them against 345 s with them.

* simulation
* Bypass skips the evaluation of devices whose terminals have not moved, which
* most of the ladder is in a run at fixed codes. ngspice never bypasses a
* device on the first iteration of a time point, so every kit transistor is
* still evaluated at least once a point.
* Newton stops at 100 uV and 1 nA rather than ngspice's 1 uV and 1 pA, which
* only nodes near ground and devices that are off ever come down to. On a
* 16 ns cut of the lane this took 27% of the iterations away, and with the
* squared clocks a whole run at tt read the far-end eye 0.3 mV higher and
* 0.004 UI wider than before.
.option klu bypass=1 vntol=1e-4 abstol=1e-9

* Keep only what is measured. Every node of the lane at every step would take
* gigabytes.
.save v(far_p) v(far_n) v(pad_p) v(pad_n) i(vslice) v(scan_p) v(clk_s) v(scan_word) v(clk125_bench)
.save v(ladder_mid) v(xsampler.clk_n) v(ph4s)

* The step is capped at 10 ps, half the delay of one channel section. With
* larger steps the trapezoidal rule smears the channel's edges, and at 40 ps
* the far-end eye read 21 mV lower and 0.04 UI wider than at 5 ps. Caps of
* 12.5 and 15 ps, with vntol at 1 mV, read it 3.8 and 6.5 mV lower at tt, and
* the ladder middle 4 mV lower in both.
.tran 5p {stop_time} 0 10p uic

* values for the run's own rules below
.csparam vdd={vdd}
.csparam ui={ui}
.csparam phase_step={phase_step}
.csparam start={start}
.csparam head_from={head_from}
.csparam check_time={check_time}
.csparam gate_low={gate_low}
.csparam select_time={select_time}
.csparam gate_high={gate_high}
.csparam head_bit={head_bit}
.csparam step_word={step_word}
.csparam leg_delay={leg_delay}

.control
set num_threads=1

* up to the head of the sequence at the pad
stop when time > $&check_time
run

* The logic sends alternating ones and zeros and then PRBS7, whose first one
* is bit head_bit after a run of zeros, so the first rising crossing after a
* low of more than 4 UI starts that bit. A meas that fails keeps the value
* set before it, which stops the run here.
let half = vdd/2
let pad = v(pad_p) - v(pad_n)
let sampler_clock = v(xsampler.clk_n)
let pad_head = 0
let phase_edge = 0
let sampler_edge = 0
let search_from = head_from
let edges_seen = 0
while pad_head = 0 & edges_seen < 64
  let low_from = 0
  let low_to = 0
  meas tran low_from when pad=0 fall=1 from=$&search_from
  if low_from = 0
    break
  end
  meas tran low_to when pad=0 rise=1 from=$&low_from
  if low_to = 0
    break
  end
  if low_to - low_from > 4*ui
    let pad_head = low_to
  end
  let search_from = low_to
  let edges_seen = edges_seen + 1
end
meas tran phase_edge when v(ph4s)=$&half rise=1 from=$&head_from
meas tran sampler_edge when sampler_clock=$&half rise=1 from=$&phase_edge
if pad_head = 0 | phase_edge = 0 | sampler_edge = 0
  echo "lane rule: no pad head or sampler clock edge before the phase change"
  quit 1
end

* scan phase at the eye centre
* The code whose sampling instant (the sampler's own clock, phase_step per code
* from the running code 4) falls nearest the middle of a pad bit. benches/lane.py
* makes the same choice from the waveforms and checks it.
let code = 0
let centre_code = 0
let centre_error = 1
while code < 16
  let offset = (sampler_edge + (code - 4)*phase_step - pad_head)/ui - 0.5
  let error = abs(offset - floor(offset + 0.5))
  if error < centre_error - 1e-6
    let centre_error = error
    let centre_code = code
  end
  let code = code + 1
end

* Code 4 stops in the middle of its last low half before the select moves,
* and the new code starts in the middle of its own low half after it. Code 4
* must run on until then, since its falling edges are what close the phase
* mux's gate.
let stop_at = start + 4*phase_step + 0.75n
let stop_at = stop_at + floor((select_time - stop_at)/1n)*1n
let start_at = start + centre_code*phase_step + 0.75n
let start_at = start_at + ceil((select_time - start_at)/1n)*1n
let stop_end = stop_at + 50p
let start_end = start_at + 50p
let select_end = select_time + 50p
let running = 0
if centre_code = 4
  let running = 1
end
alter @vph4_on[pwl] = [ 0 1 $&stop_at 1 $&stop_end 0 $&start_at 0 $&start_end 0 ]
set enable = @vph{$&centre_code}_on[pwl]
alter $enable = [ 0 $&running $&stop_at $&running $&stop_end 0 $&start_at 0 $&start_end 1 ]
let level3 = floor(centre_code/8)*vdd
let level2 = (floor(centre_code/4) - 2*floor(centre_code/8))*vdd
let level1 = (floor(centre_code/2) - 2*floor(centre_code/4))*vdd
let level0 = (centre_code - 2*floor(centre_code/2))*vdd
alter @vpsel3s[pwl] = [ 0 0 $&select_time 0 $&select_end $&level3 ]
alter @vpsel2s[pwl] = [ 0 $&vdd $&select_time $&vdd $&select_end $&level2 ]
alter @vpsel1s[pwl] = [ 0 0 $&select_time 0 $&select_end $&level1 ]
alter @vpsel0s[pwl] = [ 0 0 $&select_time 0 $&select_end $&level0 ]

* code step on the boundary of word step_word at the pad
let code_step = pad_head + (16*step_word - head_bit)*ui - leg_delay
let code_step_end = code_step + 50p
alter @vstep_rise[pwl] = [ 0 0 $&code_step 0 $&code_step_end $&vdd ]
alter @vstep_fall[pwl] = [ 0 $&vdd $&code_step $&vdd $&code_step_end 0 ]

echo "lane rule: pad_head = $&pad_head"
echo "lane rule: sampler_edge = $&sampler_edge"
echo "lane rule: centre_code = $&centre_code"
echo "lane rule: code_step = $&code_step"
echo "lane rule: head_from = $&head_from"
echo "lane rule: gate_high = $&gate_high"

delete all
resume
rusage all
let far = v(far_p) - v(far_n)
let pad = v(pad_p) - v(pad_n)
let supply = i(vslice)
set wr_singlescale
set wr_vecnames
wrdata lane.dat far pad supply v(scan_p) v(clk_s) v(scan_word) v(clk125_bench) v(ladder_mid) v(xsampler.clk_n) v(ph4s) v($step_node)
.endc

.end
