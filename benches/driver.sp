Driver sides: tap delay, de-emphasis and return loss
.include $ROOT/benches/common/edges.spice
.include $ROOT/spice/driver_side.spice
.include $ROOT/benches/driver_sweep.spice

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
* main complement and the post stream, as in the lane. mode = 1 plays 1010 at
* 2 Gb/s, where the post stream's complement one UI later is the main stream
* itself; mode = 0 holds P high with the previous bit high, the de-emphasized
* state. The pattern starts only when the tap delay sets its delay, because its
* edges would otherwise put breakpoints all through the de-emphasis sweep.
vmode mode 0 0
vpattern pattern 0 pulse(0 {vdd} 1 30p 30p 470p 1n)
bsource_p_main source_p_main 0 v = v(mode) > 0.5 ? v(pattern) : {vdd}
bsource_p_post source_p_post 0 v = v(mode) > 0.5 ? v(pattern) : 0
bsource_n_main source_n_main 0 v = v(mode) > 0.5 ? {vdd} - v(pattern) : 0
bsource_n_post source_n_post 0 v = v(mode) > 0.5 ? {vdd} - v(pattern) : {vdd}
xedge_p_main source_p_main p_main vbench 0 bench_edge
xedge_p_post source_p_post p_post vbench 0 bench_edge
xedge_n_main source_n_main n_main vbench 0 bench_edge
xedge_n_post source_n_post n_post vbench 0 bench_edge

* codes
* N legs enabled both ways and the d lowest of them on the post tap. They stand
* for the calibration logic and the tap map. sweep = 0 holds N and d at the
* fixed values, sweep = 1 plays the de-emphasis sweep from the included sweep
* sources. Each enable takes 100 ps to move.
vsweep sweep 0 0
vlegs_fixed legs_fixed 0 48
vpost_fixed post_fixed 0 0
bcode_n code_n 0 v = v(sweep) > 0.5 ? v(legs_sweep) : v(legs_fixed)
bcode_d code_d 0 v = v(sweep) > 0.5 ? v(post_sweep) : v(post_fixed)
bup0 up[0] 0 v = {vdd}*min(max(v(code_n) - 0, 0), 1)
bup1 up[1] 0 v = {vdd}*min(max(v(code_n) - 1, 0), 1)
bup2 up[2] 0 v = {vdd}*min(max(v(code_n) - 2, 0), 1)
bup3 up[3] 0 v = {vdd}*min(max(v(code_n) - 3, 0), 1)
bup4 up[4] 0 v = {vdd}*min(max(v(code_n) - 4, 0), 1)
bup5 up[5] 0 v = {vdd}*min(max(v(code_n) - 5, 0), 1)
bup6 up[6] 0 v = {vdd}*min(max(v(code_n) - 6, 0), 1)
bup7 up[7] 0 v = {vdd}*min(max(v(code_n) - 7, 0), 1)
bup8 up[8] 0 v = {vdd}*min(max(v(code_n) - 8, 0), 1)
bup9 up[9] 0 v = {vdd}*min(max(v(code_n) - 9, 0), 1)
bup10 up[10] 0 v = {vdd}*min(max(v(code_n) - 10, 0), 1)
bup11 up[11] 0 v = {vdd}*min(max(v(code_n) - 11, 0), 1)
bup12 up[12] 0 v = {vdd}*min(max(v(code_n) - 12, 0), 1)
bup13 up[13] 0 v = {vdd}*min(max(v(code_n) - 13, 0), 1)
bup14 up[14] 0 v = {vdd}*min(max(v(code_n) - 14, 0), 1)
bup15 up[15] 0 v = {vdd}*min(max(v(code_n) - 15, 0), 1)
bup16 up[16] 0 v = {vdd}*min(max(v(code_n) - 16, 0), 1)
bup17 up[17] 0 v = {vdd}*min(max(v(code_n) - 17, 0), 1)
bup18 up[18] 0 v = {vdd}*min(max(v(code_n) - 18, 0), 1)
bup19 up[19] 0 v = {vdd}*min(max(v(code_n) - 19, 0), 1)
bup20 up[20] 0 v = {vdd}*min(max(v(code_n) - 20, 0), 1)
bup21 up[21] 0 v = {vdd}*min(max(v(code_n) - 21, 0), 1)
bup22 up[22] 0 v = {vdd}*min(max(v(code_n) - 22, 0), 1)
bup23 up[23] 0 v = {vdd}*min(max(v(code_n) - 23, 0), 1)
bup24 up[24] 0 v = {vdd}*min(max(v(code_n) - 24, 0), 1)
bup25 up[25] 0 v = {vdd}*min(max(v(code_n) - 25, 0), 1)
bup26 up[26] 0 v = {vdd}*min(max(v(code_n) - 26, 0), 1)
bup27 up[27] 0 v = {vdd}*min(max(v(code_n) - 27, 0), 1)
bup28 up[28] 0 v = {vdd}*min(max(v(code_n) - 28, 0), 1)
bup29 up[29] 0 v = {vdd}*min(max(v(code_n) - 29, 0), 1)
bup30 up[30] 0 v = {vdd}*min(max(v(code_n) - 30, 0), 1)
bup31 up[31] 0 v = {vdd}*min(max(v(code_n) - 31, 0), 1)
bup32 up[32] 0 v = {vdd}*min(max(v(code_n) - 32, 0), 1)
bup33 up[33] 0 v = {vdd}*min(max(v(code_n) - 33, 0), 1)
bup34 up[34] 0 v = {vdd}*min(max(v(code_n) - 34, 0), 1)
bup35 up[35] 0 v = {vdd}*min(max(v(code_n) - 35, 0), 1)
bup36 up[36] 0 v = {vdd}*min(max(v(code_n) - 36, 0), 1)
bup37 up[37] 0 v = {vdd}*min(max(v(code_n) - 37, 0), 1)
bup38 up[38] 0 v = {vdd}*min(max(v(code_n) - 38, 0), 1)
bup39 up[39] 0 v = {vdd}*min(max(v(code_n) - 39, 0), 1)
bup40 up[40] 0 v = {vdd}*min(max(v(code_n) - 40, 0), 1)
bup41 up[41] 0 v = {vdd}*min(max(v(code_n) - 41, 0), 1)
bup42 up[42] 0 v = {vdd}*min(max(v(code_n) - 42, 0), 1)
bup43 up[43] 0 v = {vdd}*min(max(v(code_n) - 43, 0), 1)
bup44 up[44] 0 v = {vdd}*min(max(v(code_n) - 44, 0), 1)
bup45 up[45] 0 v = {vdd}*min(max(v(code_n) - 45, 0), 1)
bup46 up[46] 0 v = {vdd}*min(max(v(code_n) - 46, 0), 1)
bup47 up[47] 0 v = {vdd}*min(max(v(code_n) - 47, 0), 1)
bup48 up[48] 0 v = {vdd}*min(max(v(code_n) - 48, 0), 1)
bup49 up[49] 0 v = {vdd}*min(max(v(code_n) - 49, 0), 1)
bup50 up[50] 0 v = {vdd}*min(max(v(code_n) - 50, 0), 1)
bup51 up[51] 0 v = {vdd}*min(max(v(code_n) - 51, 0), 1)
bup52 up[52] 0 v = {vdd}*min(max(v(code_n) - 52, 0), 1)
bup53 up[53] 0 v = {vdd}*min(max(v(code_n) - 53, 0), 1)
bup54 up[54] 0 v = {vdd}*min(max(v(code_n) - 54, 0), 1)
bup55 up[55] 0 v = {vdd}*min(max(v(code_n) - 55, 0), 1)
bup56 up[56] 0 v = {vdd}*min(max(v(code_n) - 56, 0), 1)
bup57 up[57] 0 v = {vdd}*min(max(v(code_n) - 57, 0), 1)
bup58 up[58] 0 v = {vdd}*min(max(v(code_n) - 58, 0), 1)
bup59 up[59] 0 v = {vdd}*min(max(v(code_n) - 59, 0), 1)
bup60 up[60] 0 v = {vdd}*min(max(v(code_n) - 60, 0), 1)
bup61 up[61] 0 v = {vdd}*min(max(v(code_n) - 61, 0), 1)
bup62 up[62] 0 v = {vdd}*min(max(v(code_n) - 62, 0), 1)
bup63 up[63] 0 v = {vdd}*min(max(v(code_n) - 63, 0), 1)
bdown0 down[0] 0 v = {vdd}*min(max(v(code_n) - 0, 0), 1)
bdown1 down[1] 0 v = {vdd}*min(max(v(code_n) - 1, 0), 1)
bdown2 down[2] 0 v = {vdd}*min(max(v(code_n) - 2, 0), 1)
bdown3 down[3] 0 v = {vdd}*min(max(v(code_n) - 3, 0), 1)
bdown4 down[4] 0 v = {vdd}*min(max(v(code_n) - 4, 0), 1)
bdown5 down[5] 0 v = {vdd}*min(max(v(code_n) - 5, 0), 1)
bdown6 down[6] 0 v = {vdd}*min(max(v(code_n) - 6, 0), 1)
bdown7 down[7] 0 v = {vdd}*min(max(v(code_n) - 7, 0), 1)
bdown8 down[8] 0 v = {vdd}*min(max(v(code_n) - 8, 0), 1)
bdown9 down[9] 0 v = {vdd}*min(max(v(code_n) - 9, 0), 1)
bdown10 down[10] 0 v = {vdd}*min(max(v(code_n) - 10, 0), 1)
bdown11 down[11] 0 v = {vdd}*min(max(v(code_n) - 11, 0), 1)
bdown12 down[12] 0 v = {vdd}*min(max(v(code_n) - 12, 0), 1)
bdown13 down[13] 0 v = {vdd}*min(max(v(code_n) - 13, 0), 1)
bdown14 down[14] 0 v = {vdd}*min(max(v(code_n) - 14, 0), 1)
bdown15 down[15] 0 v = {vdd}*min(max(v(code_n) - 15, 0), 1)
bdown16 down[16] 0 v = {vdd}*min(max(v(code_n) - 16, 0), 1)
bdown17 down[17] 0 v = {vdd}*min(max(v(code_n) - 17, 0), 1)
bdown18 down[18] 0 v = {vdd}*min(max(v(code_n) - 18, 0), 1)
bdown19 down[19] 0 v = {vdd}*min(max(v(code_n) - 19, 0), 1)
bdown20 down[20] 0 v = {vdd}*min(max(v(code_n) - 20, 0), 1)
bdown21 down[21] 0 v = {vdd}*min(max(v(code_n) - 21, 0), 1)
bdown22 down[22] 0 v = {vdd}*min(max(v(code_n) - 22, 0), 1)
bdown23 down[23] 0 v = {vdd}*min(max(v(code_n) - 23, 0), 1)
bdown24 down[24] 0 v = {vdd}*min(max(v(code_n) - 24, 0), 1)
bdown25 down[25] 0 v = {vdd}*min(max(v(code_n) - 25, 0), 1)
bdown26 down[26] 0 v = {vdd}*min(max(v(code_n) - 26, 0), 1)
bdown27 down[27] 0 v = {vdd}*min(max(v(code_n) - 27, 0), 1)
bdown28 down[28] 0 v = {vdd}*min(max(v(code_n) - 28, 0), 1)
bdown29 down[29] 0 v = {vdd}*min(max(v(code_n) - 29, 0), 1)
bdown30 down[30] 0 v = {vdd}*min(max(v(code_n) - 30, 0), 1)
bdown31 down[31] 0 v = {vdd}*min(max(v(code_n) - 31, 0), 1)
bdown32 down[32] 0 v = {vdd}*min(max(v(code_n) - 32, 0), 1)
bdown33 down[33] 0 v = {vdd}*min(max(v(code_n) - 33, 0), 1)
bdown34 down[34] 0 v = {vdd}*min(max(v(code_n) - 34, 0), 1)
bdown35 down[35] 0 v = {vdd}*min(max(v(code_n) - 35, 0), 1)
bdown36 down[36] 0 v = {vdd}*min(max(v(code_n) - 36, 0), 1)
bdown37 down[37] 0 v = {vdd}*min(max(v(code_n) - 37, 0), 1)
bdown38 down[38] 0 v = {vdd}*min(max(v(code_n) - 38, 0), 1)
bdown39 down[39] 0 v = {vdd}*min(max(v(code_n) - 39, 0), 1)
bdown40 down[40] 0 v = {vdd}*min(max(v(code_n) - 40, 0), 1)
bdown41 down[41] 0 v = {vdd}*min(max(v(code_n) - 41, 0), 1)
bdown42 down[42] 0 v = {vdd}*min(max(v(code_n) - 42, 0), 1)
bdown43 down[43] 0 v = {vdd}*min(max(v(code_n) - 43, 0), 1)
bdown44 down[44] 0 v = {vdd}*min(max(v(code_n) - 44, 0), 1)
bdown45 down[45] 0 v = {vdd}*min(max(v(code_n) - 45, 0), 1)
bdown46 down[46] 0 v = {vdd}*min(max(v(code_n) - 46, 0), 1)
bdown47 down[47] 0 v = {vdd}*min(max(v(code_n) - 47, 0), 1)
bdown48 down[48] 0 v = {vdd}*min(max(v(code_n) - 48, 0), 1)
bdown49 down[49] 0 v = {vdd}*min(max(v(code_n) - 49, 0), 1)
bdown50 down[50] 0 v = {vdd}*min(max(v(code_n) - 50, 0), 1)
bdown51 down[51] 0 v = {vdd}*min(max(v(code_n) - 51, 0), 1)
bdown52 down[52] 0 v = {vdd}*min(max(v(code_n) - 52, 0), 1)
bdown53 down[53] 0 v = {vdd}*min(max(v(code_n) - 53, 0), 1)
bdown54 down[54] 0 v = {vdd}*min(max(v(code_n) - 54, 0), 1)
bdown55 down[55] 0 v = {vdd}*min(max(v(code_n) - 55, 0), 1)
bdown56 down[56] 0 v = {vdd}*min(max(v(code_n) - 56, 0), 1)
bdown57 down[57] 0 v = {vdd}*min(max(v(code_n) - 57, 0), 1)
bdown58 down[58] 0 v = {vdd}*min(max(v(code_n) - 58, 0), 1)
bdown59 down[59] 0 v = {vdd}*min(max(v(code_n) - 59, 0), 1)
bdown60 down[60] 0 v = {vdd}*min(max(v(code_n) - 60, 0), 1)
bdown61 down[61] 0 v = {vdd}*min(max(v(code_n) - 61, 0), 1)
bdown62 down[62] 0 v = {vdd}*min(max(v(code_n) - 62, 0), 1)
bdown63 down[63] 0 v = {vdd}*min(max(v(code_n) - 63, 0), 1)
btap0 tap[0] 0 v = {vdd}*min(max(v(code_d) - 0, 0), 1)
btap1 tap[1] 0 v = {vdd}*min(max(v(code_d) - 1, 0), 1)
btap2 tap[2] 0 v = {vdd}*min(max(v(code_d) - 2, 0), 1)
btap3 tap[3] 0 v = {vdd}*min(max(v(code_d) - 3, 0), 1)
btap4 tap[4] 0 v = {vdd}*min(max(v(code_d) - 4, 0), 1)
btap5 tap[5] 0 v = {vdd}*min(max(v(code_d) - 5, 0), 1)
btap6 tap[6] 0 v = {vdd}*min(max(v(code_d) - 6, 0), 1)
btap7 tap[7] 0 v = {vdd}*min(max(v(code_d) - 7, 0), 1)
btap8 tap[8] 0 v = {vdd}*min(max(v(code_d) - 8, 0), 1)
btap9 tap[9] 0 v = {vdd}*min(max(v(code_d) - 9, 0), 1)
btap10 tap[10] 0 v = {vdd}*min(max(v(code_d) - 10, 0), 1)
btap11 tap[11] 0 v = {vdd}*min(max(v(code_d) - 11, 0), 1)
btap12 tap[12] 0 v = {vdd}*min(max(v(code_d) - 12, 0), 1)
btap13 tap[13] 0 v = {vdd}*min(max(v(code_d) - 13, 0), 1)
btap14 tap[14] 0 v = {vdd}*min(max(v(code_d) - 14, 0), 1)
btap15 tap[15] 0 v = {vdd}*min(max(v(code_d) - 15, 0), 1)
btap16 tap[16] 0 v = {vdd}*min(max(v(code_d) - 16, 0), 1)
btap17 tap[17] 0 v = {vdd}*min(max(v(code_d) - 17, 0), 1)
btap18 tap[18] 0 v = {vdd}*min(max(v(code_d) - 18, 0), 1)
btap19 tap[19] 0 v = {vdd}*min(max(v(code_d) - 19, 0), 1)
btap20 tap[20] 0 v = {vdd}*min(max(v(code_d) - 20, 0), 1)
btap21 tap[21] 0 v = {vdd}*min(max(v(code_d) - 21, 0), 1)
btap22 tap[22] 0 v = {vdd}*min(max(v(code_d) - 22, 0), 1)
btap23 tap[23] 0 v = {vdd}*min(max(v(code_d) - 23, 0), 1)
btap24 tap[24] 0 v = {vdd}*min(max(v(code_d) - 24, 0), 1)
btap25 tap[25] 0 v = {vdd}*min(max(v(code_d) - 25, 0), 1)
btap26 tap[26] 0 v = {vdd}*min(max(v(code_d) - 26, 0), 1)
btap27 tap[27] 0 v = {vdd}*min(max(v(code_d) - 27, 0), 1)
btap28 tap[28] 0 v = {vdd}*min(max(v(code_d) - 28, 0), 1)
btap29 tap[29] 0 v = {vdd}*min(max(v(code_d) - 29, 0), 1)
btap30 tap[30] 0 v = {vdd}*min(max(v(code_d) - 30, 0), 1)
btap31 tap[31] 0 v = {vdd}*min(max(v(code_d) - 31, 0), 1)
btap32 tap[32] 0 v = {vdd}*min(max(v(code_d) - 32, 0), 1)
btap33 tap[33] 0 v = {vdd}*min(max(v(code_d) - 33, 0), 1)
btap34 tap[34] 0 v = {vdd}*min(max(v(code_d) - 34, 0), 1)
btap35 tap[35] 0 v = {vdd}*min(max(v(code_d) - 35, 0), 1)
btap36 tap[36] 0 v = {vdd}*min(max(v(code_d) - 36, 0), 1)
btap37 tap[37] 0 v = {vdd}*min(max(v(code_d) - 37, 0), 1)
btap38 tap[38] 0 v = {vdd}*min(max(v(code_d) - 38, 0), 1)
btap39 tap[39] 0 v = {vdd}*min(max(v(code_d) - 39, 0), 1)
btap40 tap[40] 0 v = {vdd}*min(max(v(code_d) - 40, 0), 1)
btap41 tap[41] 0 v = {vdd}*min(max(v(code_d) - 41, 0), 1)
btap42 tap[42] 0 v = {vdd}*min(max(v(code_d) - 42, 0), 1)
btap43 tap[43] 0 v = {vdd}*min(max(v(code_d) - 43, 0), 1)
btap44 tap[44] 0 v = {vdd}*min(max(v(code_d) - 44, 0), 1)
btap45 tap[45] 0 v = {vdd}*min(max(v(code_d) - 45, 0), 1)
btap46 tap[46] 0 v = {vdd}*min(max(v(code_d) - 46, 0), 1)
btap47 tap[47] 0 v = {vdd}*min(max(v(code_d) - 47, 0), 1)
btap48 tap[48] 0 v = {vdd}*min(max(v(code_d) - 48, 0), 1)
btap49 tap[49] 0 v = {vdd}*min(max(v(code_d) - 49, 0), 1)
btap50 tap[50] 0 v = {vdd}*min(max(v(code_d) - 50, 0), 1)
btap51 tap[51] 0 v = {vdd}*min(max(v(code_d) - 51, 0), 1)
btap52 tap[52] 0 v = {vdd}*min(max(v(code_d) - 52, 0), 1)
btap53 tap[53] 0 v = {vdd}*min(max(v(code_d) - 53, 0), 1)
btap54 tap[54] 0 v = {vdd}*min(max(v(code_d) - 54, 0), 1)
btap55 tap[55] 0 v = {vdd}*min(max(v(code_d) - 55, 0), 1)
btap56 tap[56] 0 v = {vdd}*min(max(v(code_d) - 56, 0), 1)
btap57 tap[57] 0 v = {vdd}*min(max(v(code_d) - 57, 0), 1)
btap58 tap[58] 0 v = {vdd}*min(max(v(code_d) - 58, 0), 1)
btap59 tap[59] 0 v = {vdd}*min(max(v(code_d) - 59, 0), 1)
btap60 tap[60] 0 v = {vdd}*min(max(v(code_d) - 60, 0), 1)
btap61 tap[61] 0 v = {vdd}*min(max(v(code_d) - 61, 0), 1)
btap62 tap[62] 0 v = {vdd}*min(max(v(code_d) - 62, 0), 1)
btap63 tap[63] 0 v = {vdd}*min(max(v(code_d) - 63, 0), 1)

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
* what any figure here resolves.
.option klu bypass=1 vntol=1e-4 abstol=1e-10

.control
set num_threads=1

* de-emphasis over the tap map
* The kit's nfet of 0.84 um or wider at 0.15 um has no clean DC solution when
* it is on with no current (the leg's pass gates and logic stacks), so ngspice's
* DC Newton cycles at ss and ff and each point of a DC sweep falls back to gmin
* stepping. The levels are therefore read from one transient through settled
* states. The states run through N and d in a snake (d up for one N, down for
* the next), so every step moves exactly one leg, and each state is held 700 ps
* from 1 ns, as the sweep sources say. The enable reaches the pad through the
* leg's tap or enable gates, which takes up to about 550 ps to settle at ss.
let first = 1e-9
let hold = 700e-12
let grid = 50e-12
let count = 0
let legs = 40
while legs <= 60
  let count = count + floor((legs - 18)/2) + 1
  let legs = legs + 1
end
let state_legs = vector(count)
let state_post = vector(count)
let state = 0
let legs = 40
while legs <= 60
  let last = floor((legs - 18)/2)
  let step = 0
  while step <= last
    let post = step
    if (legs - 40) % 2 = 1
      let post = last - step
    end
    let state_legs[state] = legs
    let state_post[state] = post
    let state = state + 1
    let step = step + 1
  end
  let legs = legs + 1
end
let finish = first + (count - 1)*hold
set finish = "$&finish"
alter vsweep dc=1
save v(pad_p) v(pad_n) v(supply) v(code_n) v(code_d)
tran 50p $finish 0 50p
linearize v(pad_p) v(pad_n) v(supply) v(code_n) v(code_d)
let level = v(pad_p) - v(pad_n)
let supply_level = v(supply)[0]
set supply_volts = "$&supply_level"

* Each state is read 650 ps into its slot, and again 50 ps earlier for its
* drift. The sample stays one largest time step (50 ps) clear of the next
* ramp, because the sweep sources set no breakpoints and a later sample would
* interpolate across the ramp's start. The 50 ps cap also keeps ngspice's
* Newton short at ff, where a 100 ps cap took about 1.5 times the iterations.
* A code that is not the expected one at its sample stops the bench, since
* the table would be read out of order.
let table = vector(21*22)
let drift = 0
let state = 0
while state < count
  let sample = floor((first + state*hold)/grid + 0.5) - 1
  let legs = state_legs[state]
  let post = state_post[state]
  if abs(v(code_n)[sample] - legs) + abs(v(code_d)[sample] - post) > 1e-6
    echo driver bench: sweep code out of step at state $&state
    quit 1
  end
  let entry = (legs - 40)*22 + post
  let table[entry] = level[sample]
  let change = abs(level[sample] - level[sample - 1])/level[sample]
  if change > drift
    let drift = change
  end
  let state = state + 1
end
let deemphasis_drift_ppm = drift*1e6

let deemphasis_max_db = 1000
let deemphasis_step_db = 0
let legs = 40
while legs <= 60
  let entry = (legs - 40)*22
  let full = table[entry]
  let largest = 0
  let previous = 0
  let post = 0
  while post <= floor((legs - 18)/2)
    let entry = (legs - 40)*22 + post
    let deemphasis = 20*log10(full/table[entry])
    if abs(deemphasis - previous) > deemphasis_step_db
      let deemphasis_step_db = abs(deemphasis - previous)
    end
    if deemphasis > largest
      let largest = deemphasis
    end
    let previous = deemphasis
    let post = post + 1
  end
  if largest < deemphasis_max_db
    let deemphasis_max_db = largest
  end
  let legs = legs + 1
end
print deemphasis_max_db deemphasis_step_db deemphasis_drift_ppm

* legs for 50 ohm
* With N legs both ways and no post tap the pads drive the 100 ohm load from
* the supply through both sides in series, so the mean of the pull-up and
* pull-down impedance is 50*(supply - level)/level.
let return_loss_legs = 0
let return_loss_pad_ohm = 0
let error = 1000
let legs = 40
while legs <= 60
  let entry = (legs - 40)*22
  let full = table[entry]
  let impedance = 50*(supply_level - full)/full
  if abs(impedance - 50) < error
    let error = abs(impedance - 50)
    let return_loss_legs = legs
    let return_loss_pad_ohm = impedance
  end
  let legs = legs + 1
end
print return_loss_legs return_loss_pad_ohm
set return_loss_legs = "$&return_loss_legs"

* return loss at those legs, P high and N low
alter vsweep dc=0
alter vlegs_fixed dc=$return_loss_legs
op
ac dec 20 10meg 1g
let reflection = 2*(v(pad_p) - v(pad_n)) - 1
let return_loss = -db(reflection)
meas ac return_loss_db min return_loss from=10meg to=1g

* tap delay
* All 48 legs on the main tap, then all on the post tap. Each delay runs from
* the side's input at VDD/2 to its pad at the middle of the pad's own swing.
alter vlegs_fixed dc=48
alter vmode dc=1
let pattern = vector(7)
let pattern[1] = $supply_volts
let pattern[2] = 0.5e-9
let pattern[3] = 30e-12
let pattern[4] = 30e-12
let pattern[5] = 470e-12
let pattern[6] = 1e-9
alter @vpattern[pulse] = pattern
save v(p_main) v(p_post) v(n_main) v(n_post) v(pad_p) v(pad_n) v(supply)
tran 5p 3n
let half = v(supply)[0]/2
meas tran p_high max v(pad_p) from=1.2n to=3n
meas tran p_low min v(pad_p) from=1.2n to=3n
meas tran n_high max v(pad_n) from=1.2n to=3n
meas tran n_low min v(pad_n) from=1.2n to=3n
let p_middle = (p_high + p_low)/2
let n_middle = (n_high + n_low)/2
set half_level = "$&half"
set p_level = "$&p_middle"
set n_level = "$&n_middle"
meas tran main_p_rise trig v(p_main) val=$half_level rise=2 targ v(pad_p) val=$p_level rise=2
meas tran main_p_fall trig v(p_main) val=$half_level fall=2 targ v(pad_p) val=$p_level fall=2
meas tran main_n_rise trig v(n_main) val=$half_level rise=2 targ v(pad_n) val=$n_level rise=2
meas tran main_n_fall trig v(n_main) val=$half_level fall=2 targ v(pad_n) val=$n_level fall=2
* Vectors die with their plot, so the delays travel as shell variables.
set main_p_rise = "$&main_p_rise"
set main_p_fall = "$&main_p_fall"
set main_n_rise = "$&main_n_rise"
set main_n_fall = "$&main_n_fall"

alter vpost_fixed dc=48
tran 5p 3n
meas tran post_p_rise trig v(p_post) val=$half_level rise=2 targ v(pad_p) val=$p_level rise=2
meas tran post_p_fall trig v(p_post) val=$half_level fall=2 targ v(pad_p) val=$p_level fall=2
meas tran post_n_rise trig v(n_post) val=$half_level rise=2 targ v(pad_n) val=$n_level rise=2
meas tran post_n_fall trig v(n_post) val=$half_level fall=2 targ v(pad_n) val=$n_level fall=2
let skew = vector(4)
let skew[0] = abs(post_p_rise - $main_p_rise)
let skew[1] = abs(post_p_fall - $main_p_fall)
let skew[2] = abs(post_n_rise - $main_n_rise)
let skew[3] = abs(post_n_fall - $main_n_fall)
let tap_skew_ps = vecmax(skew)*1e12
let main_delay_ps = $main_p_rise*1e12
print main_delay_ps tap_skew_ps
.endc
.end
