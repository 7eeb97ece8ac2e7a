Driver side: tap delay and edge balance at the tap map's own states
.include $ROOT/benches/common/edges.spice
.include $ROOT/benches/driver_program.spice
.include $ROOT/benches/driver_codes.spice

* supplies
* The supply node is not called vdd because ngspice reads a node named like a
* parameter as that parameter once an instance line is past about 100 nodes.
vsupply supply 0 {vdd}
vbench vbench 0 {vdd}

* far-end load
* Side P alone into the far end's Thevenin load, 50 ohm to VDD/2, as in the
* legs bench. Side N is the same cell on the complement of the same streams,
* and on the 1100 pattern that complement is the pattern itself 2 UI later,
* so its pad repeats pad P's edges 2 UI later; in the two-side bench the two
* pads' delays agreed within 0.1 ps at every corner (driver bench by signoff
* sim), and one side costs half the run.
vmid mid 0 {vdd/2}
rterm pad_p mid 50

* data
* Side P takes the main stream and the post serializer's complement, as in the
* lane. The program (benches/driver_sweep.py) holds mode 0 to 1 ns, P high with
* the previous bit high; mode 1 to 8 ns, 1010 at 2 Gb/s from 1.5 ns, where
* the post stream's complement one UI later is the main stream itself; mode 2
* after, 1100 on main and its complement one UI later on post, so main and
* post edges take turns and each can be timed at the pad. Each pattern starts
* with its mode, so the sources set no breakpoints before they are used.
vmode mode 0 pwl(0 0 1n 0 1.02n 1 8n 1 8.02n 2)
vpattern pattern 0 pulse(0 {vdd} 1.5n 30p 30p 470p 1n)
vrun run 0 pulse(0 {vdd} 7.5n 30p 30p 970p 2n)
vrun_late run_late 0 pulse(0 {vdd} 8n 30p 30p 970p 2n)
bsource_p_main source_p_main 0 v = v(mode) > 1.5 ? v(run) : v(mode) > 0.5 ? v(pattern) : {vdd}
bsource_p_post source_p_post 0 v = v(mode) > 1.5 ? {vdd} - v(run_late) : v(mode) > 0.5 ? v(pattern) : 0
xedge_p_main source_p_main p_main vbench 0 bench_edge
xedge_p_post source_p_post p_post vbench 0 bench_edge

* codes
* code_n and code_d come from the program: N legs enabled both ways and the
* d lowest of them on the post tap, as the calibration logic and the tap map
* set them.
bcode_up code_up 0 v = v(code_n)
bcode_down code_down 0 v = v(code_n)
xside_p p_main p_post
+ tap[63] tap[62] tap[61] tap[60] tap[59] tap[58] tap[57] tap[56] tap[55] tap[54] tap[53] tap[52] tap[51] tap[50] tap[49] tap[48] tap[47] tap[46] tap[45] tap[44] tap[43] tap[42] tap[41] tap[40] tap[39] tap[38] tap[37] tap[36] tap[35] tap[34] tap[33] tap[32] tap[31] tap[30] tap[29] tap[28] tap[27] tap[26] tap[25] tap[24] tap[23] tap[22] tap[21] tap[20] tap[19] tap[18] tap[17] tap[16] tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+ up[63] up[62] up[61] up[60] up[59] up[58] up[57] up[56] up[55] up[54] up[53] up[52] up[51] up[50] up[49] up[48] up[47] up[46] up[45] up[44] up[43] up[42] up[41] up[40] up[39] up[38] up[37] up[36] up[35] up[34] up[33] up[32] up[31] up[30] up[29] up[28] up[27] up[26] up[25] up[24] up[23] up[22] up[21] up[20] up[19] up[18] up[17] up[16] up[15] up[14] up[13] up[12] up[11] up[10] up[9] up[8] up[7] up[6] up[5] up[4] up[3] up[2] up[1] up[0]
+ down[63] down[62] down[61] down[60] down[59] down[58] down[57] down[56] down[55] down[54] down[53] down[52] down[51] down[50] down[49] down[48] down[47] down[46] down[45] down[44] down[43] down[42] down[41] down[40] down[39] down[38] down[37] down[36] down[35] down[34] down[33] down[32] down[31] down[30] down[29] down[28] down[27] down[26] down[25] down[24] down[23] down[22] down[21] down[20] down[19] down[18] down[17] down[16] down[15] down[14] down[13] down[12] down[11] down[10] down[9] down[8] down[7] down[6] down[5] down[4] down[3] down[2] down[1] down[0]
+ pad_p supply 0 driver_side

* As in the driver bench: loosened tolerances for the kit's nfet with no
* current, and 1 Tohm from every node to ground so that the operating point
* of the static tap select converges (benches/driver_bench.spice says why).
.option klu bypass=1 vntol=1e-4 abstol=1e-10 rshunt=1e12

.control
set num_threads=1

* The edge run, one transient: 40 legs, none on post, P high from the
* operating point; 48 legs from 0.2 ns and 1010 from 1 ns with its first edge
* at 1.5 ns; every leg on post from 4.5 ns; from 8 ns 1100 at eight (N, d)
* states of the tap map, each held 3.5 ns.
* The tap delay runs from the side's input at VDD/2 to the pad at the middle of
* its own swing, on the main tap at the input edges of 2.5 and 3 ns and on the
* post tap at those of 6.5 and 7 ns. Each input crossing is the first after
* 50 ps before its edge, and each pad crossing the first after the edge, which
* finds the edge's own since the pad's last crossing the same way, 1 ns
* earlier, is past by then while the delay is under 1 ns (0.39 to 0.60 ns).
* The waveforms go to a file for benches/driver_edges.py, which times every
* data edge and post step at the pad of the map states against the inputs.
save v(p_main) v(p_post) v(pad_p) v(supply) v(code_n) v(code_d)
tran 5p 36n
wrdata driver_edges.txt v(p_main) v(p_post) v(pad_p) v(supply) v(code_n) v(code_d)
let half = v(supply)[0]/2
meas tran p_high max v(pad_p) from=2.2n to=4.5n
meas tran p_low min v(pad_p) from=2.2n to=4.5n
let p_middle = (p_high + p_low)/2
set half_level = "$&half"
set p_level = "$&p_middle"
meas tran main_rise trig v(p_main) val=$half_level rise=1 td=2.45n targ v(pad_p) val=$p_level rise=1 td=2.5n
meas tran main_fall trig v(p_main) val=$half_level fall=1 td=2.95n targ v(pad_p) val=$p_level fall=1 td=3n
meas tran post_rise trig v(p_post) val=$half_level rise=1 td=6.45n targ v(pad_p) val=$p_level rise=1 td=6.5n
meas tran post_fall trig v(p_post) val=$half_level fall=1 td=6.95n targ v(pad_p) val=$p_level fall=1 td=7n
let skew = vector(2)
let skew[0] = abs(post_rise - main_rise)
let skew[1] = abs(post_fall - main_fall)
let tap_skew_ps = vecmax(skew)*1e12
let main_delay_ps = main_rise*1e12
print main_delay_ps tap_skew_ps
.endc
.end
