Replica branch levels and currents
.param vdd=1.8
.param code_up=48
.param code_down=48
.include $ROOT/spice/replica.spice

* supplies and precision resistor
* The supply node is not called vdd because ngspice reads a node named like a
* parameter as that parameter once an instance line is past about 100 nodes.
vsupply supply 0 {vdd}
rzq rzq 0 800
bsel sel 0 v = v(sel_level) > 0.5 ? {vdd} : 0
vsel_level sel_level 0 0

* codes
bup0 up[0] 0 v = {code_up} > 0.5 ? {vdd} : 0
bup1 up[1] 0 v = {code_up} > 1.5 ? {vdd} : 0
bup2 up[2] 0 v = {code_up} > 2.5 ? {vdd} : 0
bup3 up[3] 0 v = {code_up} > 3.5 ? {vdd} : 0
bup4 up[4] 0 v = {code_up} > 4.5 ? {vdd} : 0
bup5 up[5] 0 v = {code_up} > 5.5 ? {vdd} : 0
bup6 up[6] 0 v = {code_up} > 6.5 ? {vdd} : 0
bup7 up[7] 0 v = {code_up} > 7.5 ? {vdd} : 0
bup8 up[8] 0 v = {code_up} > 8.5 ? {vdd} : 0
bup9 up[9] 0 v = {code_up} > 9.5 ? {vdd} : 0
bup10 up[10] 0 v = {code_up} > 10.5 ? {vdd} : 0
bup11 up[11] 0 v = {code_up} > 11.5 ? {vdd} : 0
bup12 up[12] 0 v = {code_up} > 12.5 ? {vdd} : 0
bup13 up[13] 0 v = {code_up} > 13.5 ? {vdd} : 0
bup14 up[14] 0 v = {code_up} > 14.5 ? {vdd} : 0
bup15 up[15] 0 v = {code_up} > 15.5 ? {vdd} : 0
bup16 up[16] 0 v = {code_up} > 16.5 ? {vdd} : 0
bup17 up[17] 0 v = {code_up} > 17.5 ? {vdd} : 0
bup18 up[18] 0 v = {code_up} > 18.5 ? {vdd} : 0
bup19 up[19] 0 v = {code_up} > 19.5 ? {vdd} : 0
bup20 up[20] 0 v = {code_up} > 20.5 ? {vdd} : 0
bup21 up[21] 0 v = {code_up} > 21.5 ? {vdd} : 0
bup22 up[22] 0 v = {code_up} > 22.5 ? {vdd} : 0
bup23 up[23] 0 v = {code_up} > 23.5 ? {vdd} : 0
bup24 up[24] 0 v = {code_up} > 24.5 ? {vdd} : 0
bup25 up[25] 0 v = {code_up} > 25.5 ? {vdd} : 0
bup26 up[26] 0 v = {code_up} > 26.5 ? {vdd} : 0
bup27 up[27] 0 v = {code_up} > 27.5 ? {vdd} : 0
bup28 up[28] 0 v = {code_up} > 28.5 ? {vdd} : 0
bup29 up[29] 0 v = {code_up} > 29.5 ? {vdd} : 0
bup30 up[30] 0 v = {code_up} > 30.5 ? {vdd} : 0
bup31 up[31] 0 v = {code_up} > 31.5 ? {vdd} : 0
bup32 up[32] 0 v = {code_up} > 32.5 ? {vdd} : 0
bup33 up[33] 0 v = {code_up} > 33.5 ? {vdd} : 0
bup34 up[34] 0 v = {code_up} > 34.5 ? {vdd} : 0
bup35 up[35] 0 v = {code_up} > 35.5 ? {vdd} : 0
bup36 up[36] 0 v = {code_up} > 36.5 ? {vdd} : 0
bup37 up[37] 0 v = {code_up} > 37.5 ? {vdd} : 0
bup38 up[38] 0 v = {code_up} > 38.5 ? {vdd} : 0
bup39 up[39] 0 v = {code_up} > 39.5 ? {vdd} : 0
bup40 up[40] 0 v = {code_up} > 40.5 ? {vdd} : 0
bup41 up[41] 0 v = {code_up} > 41.5 ? {vdd} : 0
bup42 up[42] 0 v = {code_up} > 42.5 ? {vdd} : 0
bup43 up[43] 0 v = {code_up} > 43.5 ? {vdd} : 0
bup44 up[44] 0 v = {code_up} > 44.5 ? {vdd} : 0
bup45 up[45] 0 v = {code_up} > 45.5 ? {vdd} : 0
bup46 up[46] 0 v = {code_up} > 46.5 ? {vdd} : 0
bup47 up[47] 0 v = {code_up} > 47.5 ? {vdd} : 0
bup48 up[48] 0 v = {code_up} > 48.5 ? {vdd} : 0
bup49 up[49] 0 v = {code_up} > 49.5 ? {vdd} : 0
bup50 up[50] 0 v = {code_up} > 50.5 ? {vdd} : 0
bup51 up[51] 0 v = {code_up} > 51.5 ? {vdd} : 0
bup52 up[52] 0 v = {code_up} > 52.5 ? {vdd} : 0
bup53 up[53] 0 v = {code_up} > 53.5 ? {vdd} : 0
bup54 up[54] 0 v = {code_up} > 54.5 ? {vdd} : 0
bup55 up[55] 0 v = {code_up} > 55.5 ? {vdd} : 0
bup56 up[56] 0 v = {code_up} > 56.5 ? {vdd} : 0
bup57 up[57] 0 v = {code_up} > 57.5 ? {vdd} : 0
bup58 up[58] 0 v = {code_up} > 58.5 ? {vdd} : 0
bup59 up[59] 0 v = {code_up} > 59.5 ? {vdd} : 0
bup60 up[60] 0 v = {code_up} > 60.5 ? {vdd} : 0
bup61 up[61] 0 v = {code_up} > 61.5 ? {vdd} : 0
bup62 up[62] 0 v = {code_up} > 62.5 ? {vdd} : 0
bup63 up[63] 0 v = {code_up} > 63.5 ? {vdd} : 0
bdown0 down[0] 0 v = {code_down} > 0.5 ? {vdd} : 0
bdown1 down[1] 0 v = {code_down} > 1.5 ? {vdd} : 0
bdown2 down[2] 0 v = {code_down} > 2.5 ? {vdd} : 0
bdown3 down[3] 0 v = {code_down} > 3.5 ? {vdd} : 0
bdown4 down[4] 0 v = {code_down} > 4.5 ? {vdd} : 0
bdown5 down[5] 0 v = {code_down} > 5.5 ? {vdd} : 0
bdown6 down[6] 0 v = {code_down} > 6.5 ? {vdd} : 0
bdown7 down[7] 0 v = {code_down} > 7.5 ? {vdd} : 0
bdown8 down[8] 0 v = {code_down} > 8.5 ? {vdd} : 0
bdown9 down[9] 0 v = {code_down} > 9.5 ? {vdd} : 0
bdown10 down[10] 0 v = {code_down} > 10.5 ? {vdd} : 0
bdown11 down[11] 0 v = {code_down} > 11.5 ? {vdd} : 0
bdown12 down[12] 0 v = {code_down} > 12.5 ? {vdd} : 0
bdown13 down[13] 0 v = {code_down} > 13.5 ? {vdd} : 0
bdown14 down[14] 0 v = {code_down} > 14.5 ? {vdd} : 0
bdown15 down[15] 0 v = {code_down} > 15.5 ? {vdd} : 0
bdown16 down[16] 0 v = {code_down} > 16.5 ? {vdd} : 0
bdown17 down[17] 0 v = {code_down} > 17.5 ? {vdd} : 0
bdown18 down[18] 0 v = {code_down} > 18.5 ? {vdd} : 0
bdown19 down[19] 0 v = {code_down} > 19.5 ? {vdd} : 0
bdown20 down[20] 0 v = {code_down} > 20.5 ? {vdd} : 0
bdown21 down[21] 0 v = {code_down} > 21.5 ? {vdd} : 0
bdown22 down[22] 0 v = {code_down} > 22.5 ? {vdd} : 0
bdown23 down[23] 0 v = {code_down} > 23.5 ? {vdd} : 0
bdown24 down[24] 0 v = {code_down} > 24.5 ? {vdd} : 0
bdown25 down[25] 0 v = {code_down} > 25.5 ? {vdd} : 0
bdown26 down[26] 0 v = {code_down} > 26.5 ? {vdd} : 0
bdown27 down[27] 0 v = {code_down} > 27.5 ? {vdd} : 0
bdown28 down[28] 0 v = {code_down} > 28.5 ? {vdd} : 0
bdown29 down[29] 0 v = {code_down} > 29.5 ? {vdd} : 0
bdown30 down[30] 0 v = {code_down} > 30.5 ? {vdd} : 0
bdown31 down[31] 0 v = {code_down} > 31.5 ? {vdd} : 0
bdown32 down[32] 0 v = {code_down} > 32.5 ? {vdd} : 0
bdown33 down[33] 0 v = {code_down} > 33.5 ? {vdd} : 0
bdown34 down[34] 0 v = {code_down} > 34.5 ? {vdd} : 0
bdown35 down[35] 0 v = {code_down} > 35.5 ? {vdd} : 0
bdown36 down[36] 0 v = {code_down} > 36.5 ? {vdd} : 0
bdown37 down[37] 0 v = {code_down} > 37.5 ? {vdd} : 0
bdown38 down[38] 0 v = {code_down} > 38.5 ? {vdd} : 0
bdown39 down[39] 0 v = {code_down} > 39.5 ? {vdd} : 0
bdown40 down[40] 0 v = {code_down} > 40.5 ? {vdd} : 0
bdown41 down[41] 0 v = {code_down} > 41.5 ? {vdd} : 0
bdown42 down[42] 0 v = {code_down} > 42.5 ? {vdd} : 0
bdown43 down[43] 0 v = {code_down} > 43.5 ? {vdd} : 0
bdown44 down[44] 0 v = {code_down} > 44.5 ? {vdd} : 0
bdown45 down[45] 0 v = {code_down} > 45.5 ? {vdd} : 0
bdown46 down[46] 0 v = {code_down} > 46.5 ? {vdd} : 0
bdown47 down[47] 0 v = {code_down} > 47.5 ? {vdd} : 0
bdown48 down[48] 0 v = {code_down} > 48.5 ? {vdd} : 0
bdown49 down[49] 0 v = {code_down} > 49.5 ? {vdd} : 0
bdown50 down[50] 0 v = {code_down} > 50.5 ? {vdd} : 0
bdown51 down[51] 0 v = {code_down} > 51.5 ? {vdd} : 0
bdown52 down[52] 0 v = {code_down} > 52.5 ? {vdd} : 0
bdown53 down[53] 0 v = {code_down} > 53.5 ? {vdd} : 0
bdown54 down[54] 0 v = {code_down} > 54.5 ? {vdd} : 0
bdown55 down[55] 0 v = {code_down} > 55.5 ? {vdd} : 0
bdown56 down[56] 0 v = {code_down} > 56.5 ? {vdd} : 0
bdown57 down[57] 0 v = {code_down} > 57.5 ? {vdd} : 0
bdown58 down[58] 0 v = {code_down} > 58.5 ? {vdd} : 0
bdown59 down[59] 0 v = {code_down} > 59.5 ? {vdd} : 0
bdown60 down[60] 0 v = {code_down} > 60.5 ? {vdd} : 0
bdown61 down[61] 0 v = {code_down} > 61.5 ? {vdd} : 0
bdown62 down[62] 0 v = {code_down} > 62.5 ? {vdd} : 0
bdown63 down[63] 0 v = {code_down} > 63.5 ? {vdd} : 0

xreplica
+ up[63] up[62] up[61] up[60] up[59] up[58] up[57] up[56] up[55] up[54] up[53] up[52] up[51] up[50] up[49] up[48] up[47] up[46] up[45] up[44] up[43] up[42] up[41] up[40] up[39] up[38] up[37] up[36] up[35] up[34] up[33] up[32] up[31] up[30] up[29] up[28] up[27] up[26] up[25] up[24] up[23] up[22] up[21] up[20] up[19] up[18] up[17] up[16] up[15] up[14] up[13] up[12] up[11] up[10] up[9] up[8] up[7] up[6] up[5] up[4] up[3] up[2] up[1] up[0]
+ down[63] down[62] down[61] down[60] down[59] down[58] down[57] down[56] down[55] down[54] down[53] down[52] down[51] down[50] down[49] down[48] down[47] down[46] down[45] down[44] down[43] down[42] down[41] down[40] down[39] down[38] down[37] down[36] down[35] down[34] down[33] down[32] down[31] down[30] down[29] down[28] down[27] down[26] down[25] down[24] down[23] down[22] down[21] down[20] down[19] down[18] down[17] down[16] down[15] down[14] down[13] down[12] down[11] down[10] down[9] down[8] down[7] down[6] down[5] down[4] down[3] down[2] down[1] down[0]
+ rzq sel x half supply 0 replica

.control
set num_threads=1
op
let x_sel0_v = v(x)
let half_v = v(half)
let supply_sel0_ma = -i(vsupply)*1e3
let rzq_ma = v(rzq)/800*1e3
print x_sel0_v half_v supply_sel0_ma rzq_ma
alter vsel_level dc=1
op
let x_sel1_v = v(x)
let supply_sel1_ma = -i(vsupply)*1e3
let rzq_sel1_ma = v(rzq)/800*1e3
print x_sel1_v supply_sel1_ma rzq_sel1_ma
.endc
.end
