* Driver bench circuit: two driver sides and the far-end load, with the sides
* held in the de-emphasized state and their codes from a sweep or fixed. The
* driver bench, the de-emphasis map run and the model bench's run at the
* trained codes include it, with benches/driver_codes.spice and their own
* sweep sources from benches/driver_sweep.py.
* supplies
* The supply node is not called vdd because ngspice reads a node named like a
* parameter as that parameter once an instance line is past about 100 nodes.
vsupply supply 0 {vdd}
vbench vbench 0 {vdd}

* far-end load
* The far end's centre-tapped 100 ohm, with a port source in each half for the
* return loss. Its 200 fF pad capacitors are left out: no DC level sees them,
* and the return loss is that of the pads alone.
rterm_p pad_p port_p 50
vport_p port_p centre dc 0 ac 0.5
rterm_n pad_n port_n 50
vport_n port_n centre dc 0 ac 0.5 180
ccentre centre 0 10p

* data
* Side P takes the main stream and the post serializer's complement, side N the
* main complement and the post stream, as in the lane. Both are held in the
* de-emphasized state: P high with the previous bit high, N low.
vsource_p_main source_p_main 0 {vdd}
vsource_p_post source_p_post 0 0
vsource_n_main source_n_main 0 0
vsource_n_post source_n_post 0 {vdd}
xedge_p_main source_p_main p_main vbench 0 bench_edge
xedge_p_post source_p_post p_post vbench 0 bench_edge
xedge_n_main source_n_main n_main vbench 0 bench_edge
xedge_n_post source_n_post n_post vbench 0 bench_edge

* codes
* Pull-up and pull-down codes and the d lowest legs on the post tap. They
* stand for the calibration logic and the tap map. sweep = 0 holds N legs both
* ways and d at the fixed values, and sweep = 1 plays the sweep sources that
* the deck includes.
vsweep sweep 0 0
vlegs_fixed legs_fixed 0 48
vpost_fixed post_fixed 0 0
bcode_up code_up 0 v = v(sweep) > 0.5 ? v(up_sweep) : v(legs_fixed)
bcode_down code_down 0 v = v(sweep) > 0.5 ? v(down_sweep) : v(legs_fixed)
bcode_d code_d 0 v = v(sweep) > 0.5 ? v(post_sweep) : v(post_fixed)
xside_p p_main p_post
+ tap[63] tap[62] tap[61] tap[60] tap[59] tap[58] tap[57] tap[56] tap[55] tap[54] tap[53] tap[52] tap[51] tap[50] tap[49] tap[48] tap[47] tap[46] tap[45] tap[44] tap[43] tap[42] tap[41] tap[40] tap[39] tap[38] tap[37] tap[36] tap[35] tap[34] tap[33] tap[32] tap[31] tap[30] tap[29] tap[28] tap[27] tap[26] tap[25] tap[24] tap[23] tap[22] tap[21] tap[20] tap[19] tap[18] tap[17] tap[16] tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+ up[63] up[62] up[61] up[60] up[59] up[58] up[57] up[56] up[55] up[54] up[53] up[52] up[51] up[50] up[49] up[48] up[47] up[46] up[45] up[44] up[43] up[42] up[41] up[40] up[39] up[38] up[37] up[36] up[35] up[34] up[33] up[32] up[31] up[30] up[29] up[28] up[27] up[26] up[25] up[24] up[23] up[22] up[21] up[20] up[19] up[18] up[17] up[16] up[15] up[14] up[13] up[12] up[11] up[10] up[9] up[8] up[7] up[6] up[5] up[4] up[3] up[2] up[1] up[0]
+ down[63] down[62] down[61] down[60] down[59] down[58] down[57] down[56] down[55] down[54] down[53] down[52] down[51] down[50] down[49] down[48] down[47] down[46] down[45] down[44] down[43] down[42] down[41] down[40] down[39] down[38] down[37] down[36] down[35] down[34] down[33] down[32] down[31] down[30] down[29] down[28] down[27] down[26] down[25] down[24] down[23] down[22] down[21] down[20] down[19] down[18] down[17] down[16] down[15] down[14] down[13] down[12] down[11] down[10] down[9] down[8] down[7] down[6] down[5] down[4] down[3] down[2] down[1] down[0]
+ pad_p supply 0 driver_side
xside_n n_main n_post
+ tap[63] tap[62] tap[61] tap[60] tap[59] tap[58] tap[57] tap[56] tap[55] tap[54] tap[53] tap[52] tap[51] tap[50] tap[49] tap[48] tap[47] tap[46] tap[45] tap[44] tap[43] tap[42] tap[41] tap[40] tap[39] tap[38] tap[37] tap[36] tap[35] tap[34] tap[33] tap[32] tap[31] tap[30] tap[29] tap[28] tap[27] tap[26] tap[25] tap[24] tap[23] tap[22] tap[21] tap[20] tap[19] tap[18] tap[17] tap[16] tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+ up[63] up[62] up[61] up[60] up[59] up[58] up[57] up[56] up[55] up[54] up[53] up[52] up[51] up[50] up[49] up[48] up[47] up[46] up[45] up[44] up[43] up[42] up[41] up[40] up[39] up[38] up[37] up[36] up[35] up[34] up[33] up[32] up[31] up[30] up[29] up[28] up[27] up[26] up[25] up[24] up[23] up[22] up[21] up[20] up[19] up[18] up[17] up[16] up[15] up[14] up[13] up[12] up[11] up[10] up[9] up[8] up[7] up[6] up[5] up[4] up[3] up[2] up[1] up[0]
+ down[63] down[62] down[61] down[60] down[59] down[58] down[57] down[56] down[55] down[54] down[53] down[52] down[51] down[50] down[49] down[48] down[47] down[46] down[45] down[44] down[43] down[42] down[41] down[40] down[39] down[38] down[37] down[36] down[35] down[34] down[33] down[32] down[31] down[30] down[29] down[28] down[27] down[26] down[25] down[24] down[23] down[22] down[21] down[20] down[19] down[18] down[17] down[16] down[15] down[14] down[13] down[12] down[11] down[10] down[9] down[8] down[7] down[6] down[5] down[4] down[3] down[2] down[1] down[0]
+ pad_n supply 0 driver_side

* The kit's nfet with no current needs many Newton iterations to meet the
* default 1 uV and 1 pA, so both are loosened. 100 uV and 0.1 nA are far below
* what any figure here resolves. The static tap select leaves the off
* stream's inner node of each tristate held by off devices alone; at ff with
* none of it tied, ngspice's gmin stepping ended in a false operating point
* (every node of the legs near mid-rail, the bench's own inverters too), from
* which the edge run stopped at once on 'Timestep too small' in the pad's ESD
* diode and the return loss read 2.5 dB. 1 Tohm from every node to ground
* (rshunt) gives those nodes a path and the operating point converges at once
* in dynamic gmin stepping; it draws at most 1.9 pA a node.
.option klu bypass=1 vntol=1e-4 abstol=1e-10 rshunt=1e12
