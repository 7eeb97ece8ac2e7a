Sense mux: each selection, bandwidth to the sampler, pad load and the offset it leaves
.param vdd=1.8
.param vcm={vdd/2}
.csparam vdd_run={vdd}
.include $ROOT/benches/common/edges.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vhigh vhigh 0 {vdd}

* ladder output: about 20 kohm to the tap, its 1 pF and the always-on switch
.subckt ladder_node source out vdd vss
rstring source hold 20k
chold hold vss 1p
xn hold vdd out vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp hold vss out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* pads: 50 ohm driver against the 50 ohm line, 200 fF of pad and ESD
vpadp spadp 0 dc {vcm + 0.3} ac 1
rpadp spadp pad_p 25
cpadp pad_p 0 200f
vsensep pad_p mux_p 0
vpadn spadn 0 dc {vcm - 0.3}
rpadn spadn pad_n 25
cpadn pad_n 0 200f

vmid smid 0 {vcm}
xmid smid mid vdd 0 ladder_node

* select bits
vsel1 ssel1 0 0
xsel1 ssel1 sel1 vbench 0 bench_edge
vsel0 ssel0 0 0
xsel0 ssel0 sel0 vbench 0 bench_edge

xmux mux_p pad_n mid sel1 sel0 out vdd 0 sense_mux

* scan sampler as the load, held in reset until 2 ns, then clocked at 1 GHz
vclk sclk 0 pulse(0 {vdd} 2.5n 30p 30p 0.47n 1n)
xclk sclk clk vbench 0 bench_clock
xrefp smid refp vdd 0 ladder_node
xrefn smid refn vdd 0 ladder_node
xsampler out mid refp refn clk outp outn vdd 0 strongarm

* offset in the scan and in the trim at threshold code 0
* The scan ramps a pad through mid, and the trim ramps ref_p through mid.
vclk2 sclk2 0 pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)
xclk2 sclk2 clk2 vbench 0 bench_clock
vramp sramp 0 pwl(0 {vcm-0.05} 20n {vcm-0.05} 420n {vcm+0.05})
vtap stap 0 {vcm}

rpads sramp pad_s 25
cpads pad_s 0 200f
xmids stap mid_s vdd 0 ladder_node
xrefps stap refp_s vdd 0 ladder_node
xrefns stap refn_s vdd 0 ladder_node
xmuxs pad_s pad_s mid_s 0 0 in_s vdd 0 sense_mux
xsamplers in_s mid_s refp_s refn_s clk2 outp_s outn_s vdd 0 strongarm

xmidt stap mid_t vdd 0 ladder_node
xrefpt sramp refp_t vdd 0 ladder_node
xrefnt stap refn_t vdd 0 ladder_node
xmuxt mid_t mid_t mid_t vhigh 0 in_t vdd 0 sense_mux
xsamplert in_t mid_t refp_t refn_t clk2 outp_t outn_t vdd 0 strongarm

.control
set num_threads=1

* each selection against the source it should pass: 0 pad_p, 1 pad_n, 2 and 3 mid
alter vsel1 = 0
alter vsel0 = 0
op
let sel0_error_mv = (v(out) - v(pad_p))*1e3
print sel0_error_mv
destroy all

alter vsel1 = 0
alter vsel0 = $&vdd_run
op
let sel1_error_mv = (v(out) - v(pad_n))*1e3
print sel1_error_mv
destroy all

alter vsel1 = $&vdd_run
alter vsel0 = 0
op
let sel2_error_mv = (v(out) - v(mid))*1e3
print sel2_error_mv
destroy all

alter vsel1 = $&vdd_run
alter vsel0 = $&vdd_run
op
let sel3_error_mv = (v(out) - v(mid))*1e3
print sel3_error_mv
destroy all

* pad_p selected: gain to the sampler input, load on the pad
alter vsel1 = 0
alter vsel0 = 0
ac dec 40 10meg 100g
let gain = vdb(out) - vdb(pad_p)
meas ac gain_at_1g find gain at=1g
meas ac corner when gain=-3 fall=1
let gain_1g_db = gain_at_1g
let bandwidth_ghz = corner/1e9
let load = imag(i(vsensep)/v(pad_p))/(2*pi*frequency)
meas ac load_on find load at=1g
let pad_load_on_ff = load_on*1e15
print gain_1g_db bandwidth_ghz pad_load_on_ff

* pad_n selected: what the idle switch leaves on pad_p
alter vsel0 = $&vdd_run
ac dec 40 10meg 100g
let load = imag(i(vsensep)/v(pad_p))/(2*pi*frequency)
meas ac load_off find load at=1g
let pad_load_off_ff = load_off*1e15
print pad_load_off_ff

* kickback of the clocked sampler on the selected pad and on the ladder's
* middle capacitor. Both sampler inputs behind their switches swing alike.
alter vsel0 = 0
tran 5p 12n
linearize v(pad_p) v(out) v(mid) v(xmid.hold)
let pad = v(pad_p)[1600,2400]
let sampler_input = v(out)[1600,2400]
let sampler_mid = v(mid)[1600,2400]
let hold = v(xmid.hold)[1600,2400]
let kickback_pad_mv = (vecmax(pad) - vecmin(pad))*1e3
let kickback_sampler_input_mv = (vecmax(sampler_input) - vecmin(sampler_input))*1e3
let kickback_sampler_mid_mv = (vecmax(sampler_mid) - vecmin(sampler_mid))*1e3
let kickback_mid_hold_mv = (vecmax(hold) - vecmin(hold))*1e3
print kickback_pad_mv kickback_sampler_input_mv kickback_sampler_mid_mv kickback_mid_hold_mv

* offsets at 0.25 mV a decision, the trim leaves their difference
tran 10p 425n
meas tran flip_scan when v(outp_s)=v(outn_s) cross=last
meas tran flip_trim when v(outp_t)=v(outn_t) cross=last
let offset_scan_mv = -((flip_scan - 20n)/400n*0.1 - 0.05)*1e3
let offset_trim_mv = ((flip_trim - 20n)/400n*0.1 - 0.05)*1e3
let offset_scan_after_trim_mv = offset_scan_mv - offset_trim_mv
print offset_scan_mv offset_trim_mv offset_scan_after_trim_mv
.endc
.end
