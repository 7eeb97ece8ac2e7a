* Thermometer decoders of the driver benches: up[k] is on when the pull-up
* code on code_up is above k, down[k] when the pull-down code on code_down is,
* and tap[k] when the code d on code_d is, so the d lowest legs sit on the
* post tap. Each enable moves over one unit of its code. The decks drive
* code_up, code_down and code_d.
bup0 up[0] 0 v = {vdd}*min(max(v(code_up) - 0, 0), 1)
bup1 up[1] 0 v = {vdd}*min(max(v(code_up) - 1, 0), 1)
bup2 up[2] 0 v = {vdd}*min(max(v(code_up) - 2, 0), 1)
bup3 up[3] 0 v = {vdd}*min(max(v(code_up) - 3, 0), 1)
bup4 up[4] 0 v = {vdd}*min(max(v(code_up) - 4, 0), 1)
bup5 up[5] 0 v = {vdd}*min(max(v(code_up) - 5, 0), 1)
bup6 up[6] 0 v = {vdd}*min(max(v(code_up) - 6, 0), 1)
bup7 up[7] 0 v = {vdd}*min(max(v(code_up) - 7, 0), 1)
bup8 up[8] 0 v = {vdd}*min(max(v(code_up) - 8, 0), 1)
bup9 up[9] 0 v = {vdd}*min(max(v(code_up) - 9, 0), 1)
bup10 up[10] 0 v = {vdd}*min(max(v(code_up) - 10, 0), 1)
bup11 up[11] 0 v = {vdd}*min(max(v(code_up) - 11, 0), 1)
bup12 up[12] 0 v = {vdd}*min(max(v(code_up) - 12, 0), 1)
bup13 up[13] 0 v = {vdd}*min(max(v(code_up) - 13, 0), 1)
bup14 up[14] 0 v = {vdd}*min(max(v(code_up) - 14, 0), 1)
bup15 up[15] 0 v = {vdd}*min(max(v(code_up) - 15, 0), 1)
bup16 up[16] 0 v = {vdd}*min(max(v(code_up) - 16, 0), 1)
bup17 up[17] 0 v = {vdd}*min(max(v(code_up) - 17, 0), 1)
bup18 up[18] 0 v = {vdd}*min(max(v(code_up) - 18, 0), 1)
bup19 up[19] 0 v = {vdd}*min(max(v(code_up) - 19, 0), 1)
bup20 up[20] 0 v = {vdd}*min(max(v(code_up) - 20, 0), 1)
bup21 up[21] 0 v = {vdd}*min(max(v(code_up) - 21, 0), 1)
bup22 up[22] 0 v = {vdd}*min(max(v(code_up) - 22, 0), 1)
bup23 up[23] 0 v = {vdd}*min(max(v(code_up) - 23, 0), 1)
bup24 up[24] 0 v = {vdd}*min(max(v(code_up) - 24, 0), 1)
bup25 up[25] 0 v = {vdd}*min(max(v(code_up) - 25, 0), 1)
bup26 up[26] 0 v = {vdd}*min(max(v(code_up) - 26, 0), 1)
bup27 up[27] 0 v = {vdd}*min(max(v(code_up) - 27, 0), 1)
bup28 up[28] 0 v = {vdd}*min(max(v(code_up) - 28, 0), 1)
bup29 up[29] 0 v = {vdd}*min(max(v(code_up) - 29, 0), 1)
bup30 up[30] 0 v = {vdd}*min(max(v(code_up) - 30, 0), 1)
bup31 up[31] 0 v = {vdd}*min(max(v(code_up) - 31, 0), 1)
bup32 up[32] 0 v = {vdd}*min(max(v(code_up) - 32, 0), 1)
bup33 up[33] 0 v = {vdd}*min(max(v(code_up) - 33, 0), 1)
bup34 up[34] 0 v = {vdd}*min(max(v(code_up) - 34, 0), 1)
bup35 up[35] 0 v = {vdd}*min(max(v(code_up) - 35, 0), 1)
bup36 up[36] 0 v = {vdd}*min(max(v(code_up) - 36, 0), 1)
bup37 up[37] 0 v = {vdd}*min(max(v(code_up) - 37, 0), 1)
bup38 up[38] 0 v = {vdd}*min(max(v(code_up) - 38, 0), 1)
bup39 up[39] 0 v = {vdd}*min(max(v(code_up) - 39, 0), 1)
bup40 up[40] 0 v = {vdd}*min(max(v(code_up) - 40, 0), 1)
bup41 up[41] 0 v = {vdd}*min(max(v(code_up) - 41, 0), 1)
bup42 up[42] 0 v = {vdd}*min(max(v(code_up) - 42, 0), 1)
bup43 up[43] 0 v = {vdd}*min(max(v(code_up) - 43, 0), 1)
bup44 up[44] 0 v = {vdd}*min(max(v(code_up) - 44, 0), 1)
bup45 up[45] 0 v = {vdd}*min(max(v(code_up) - 45, 0), 1)
bup46 up[46] 0 v = {vdd}*min(max(v(code_up) - 46, 0), 1)
bup47 up[47] 0 v = {vdd}*min(max(v(code_up) - 47, 0), 1)
bup48 up[48] 0 v = {vdd}*min(max(v(code_up) - 48, 0), 1)
bup49 up[49] 0 v = {vdd}*min(max(v(code_up) - 49, 0), 1)
bup50 up[50] 0 v = {vdd}*min(max(v(code_up) - 50, 0), 1)
bup51 up[51] 0 v = {vdd}*min(max(v(code_up) - 51, 0), 1)
bup52 up[52] 0 v = {vdd}*min(max(v(code_up) - 52, 0), 1)
bup53 up[53] 0 v = {vdd}*min(max(v(code_up) - 53, 0), 1)
bup54 up[54] 0 v = {vdd}*min(max(v(code_up) - 54, 0), 1)
bup55 up[55] 0 v = {vdd}*min(max(v(code_up) - 55, 0), 1)
bup56 up[56] 0 v = {vdd}*min(max(v(code_up) - 56, 0), 1)
bup57 up[57] 0 v = {vdd}*min(max(v(code_up) - 57, 0), 1)
bup58 up[58] 0 v = {vdd}*min(max(v(code_up) - 58, 0), 1)
bup59 up[59] 0 v = {vdd}*min(max(v(code_up) - 59, 0), 1)
bup60 up[60] 0 v = {vdd}*min(max(v(code_up) - 60, 0), 1)
bup61 up[61] 0 v = {vdd}*min(max(v(code_up) - 61, 0), 1)
bup62 up[62] 0 v = {vdd}*min(max(v(code_up) - 62, 0), 1)
bup63 up[63] 0 v = {vdd}*min(max(v(code_up) - 63, 0), 1)
bdown0 down[0] 0 v = {vdd}*min(max(v(code_down) - 0, 0), 1)
bdown1 down[1] 0 v = {vdd}*min(max(v(code_down) - 1, 0), 1)
bdown2 down[2] 0 v = {vdd}*min(max(v(code_down) - 2, 0), 1)
bdown3 down[3] 0 v = {vdd}*min(max(v(code_down) - 3, 0), 1)
bdown4 down[4] 0 v = {vdd}*min(max(v(code_down) - 4, 0), 1)
bdown5 down[5] 0 v = {vdd}*min(max(v(code_down) - 5, 0), 1)
bdown6 down[6] 0 v = {vdd}*min(max(v(code_down) - 6, 0), 1)
bdown7 down[7] 0 v = {vdd}*min(max(v(code_down) - 7, 0), 1)
bdown8 down[8] 0 v = {vdd}*min(max(v(code_down) - 8, 0), 1)
bdown9 down[9] 0 v = {vdd}*min(max(v(code_down) - 9, 0), 1)
bdown10 down[10] 0 v = {vdd}*min(max(v(code_down) - 10, 0), 1)
bdown11 down[11] 0 v = {vdd}*min(max(v(code_down) - 11, 0), 1)
bdown12 down[12] 0 v = {vdd}*min(max(v(code_down) - 12, 0), 1)
bdown13 down[13] 0 v = {vdd}*min(max(v(code_down) - 13, 0), 1)
bdown14 down[14] 0 v = {vdd}*min(max(v(code_down) - 14, 0), 1)
bdown15 down[15] 0 v = {vdd}*min(max(v(code_down) - 15, 0), 1)
bdown16 down[16] 0 v = {vdd}*min(max(v(code_down) - 16, 0), 1)
bdown17 down[17] 0 v = {vdd}*min(max(v(code_down) - 17, 0), 1)
bdown18 down[18] 0 v = {vdd}*min(max(v(code_down) - 18, 0), 1)
bdown19 down[19] 0 v = {vdd}*min(max(v(code_down) - 19, 0), 1)
bdown20 down[20] 0 v = {vdd}*min(max(v(code_down) - 20, 0), 1)
bdown21 down[21] 0 v = {vdd}*min(max(v(code_down) - 21, 0), 1)
bdown22 down[22] 0 v = {vdd}*min(max(v(code_down) - 22, 0), 1)
bdown23 down[23] 0 v = {vdd}*min(max(v(code_down) - 23, 0), 1)
bdown24 down[24] 0 v = {vdd}*min(max(v(code_down) - 24, 0), 1)
bdown25 down[25] 0 v = {vdd}*min(max(v(code_down) - 25, 0), 1)
bdown26 down[26] 0 v = {vdd}*min(max(v(code_down) - 26, 0), 1)
bdown27 down[27] 0 v = {vdd}*min(max(v(code_down) - 27, 0), 1)
bdown28 down[28] 0 v = {vdd}*min(max(v(code_down) - 28, 0), 1)
bdown29 down[29] 0 v = {vdd}*min(max(v(code_down) - 29, 0), 1)
bdown30 down[30] 0 v = {vdd}*min(max(v(code_down) - 30, 0), 1)
bdown31 down[31] 0 v = {vdd}*min(max(v(code_down) - 31, 0), 1)
bdown32 down[32] 0 v = {vdd}*min(max(v(code_down) - 32, 0), 1)
bdown33 down[33] 0 v = {vdd}*min(max(v(code_down) - 33, 0), 1)
bdown34 down[34] 0 v = {vdd}*min(max(v(code_down) - 34, 0), 1)
bdown35 down[35] 0 v = {vdd}*min(max(v(code_down) - 35, 0), 1)
bdown36 down[36] 0 v = {vdd}*min(max(v(code_down) - 36, 0), 1)
bdown37 down[37] 0 v = {vdd}*min(max(v(code_down) - 37, 0), 1)
bdown38 down[38] 0 v = {vdd}*min(max(v(code_down) - 38, 0), 1)
bdown39 down[39] 0 v = {vdd}*min(max(v(code_down) - 39, 0), 1)
bdown40 down[40] 0 v = {vdd}*min(max(v(code_down) - 40, 0), 1)
bdown41 down[41] 0 v = {vdd}*min(max(v(code_down) - 41, 0), 1)
bdown42 down[42] 0 v = {vdd}*min(max(v(code_down) - 42, 0), 1)
bdown43 down[43] 0 v = {vdd}*min(max(v(code_down) - 43, 0), 1)
bdown44 down[44] 0 v = {vdd}*min(max(v(code_down) - 44, 0), 1)
bdown45 down[45] 0 v = {vdd}*min(max(v(code_down) - 45, 0), 1)
bdown46 down[46] 0 v = {vdd}*min(max(v(code_down) - 46, 0), 1)
bdown47 down[47] 0 v = {vdd}*min(max(v(code_down) - 47, 0), 1)
bdown48 down[48] 0 v = {vdd}*min(max(v(code_down) - 48, 0), 1)
bdown49 down[49] 0 v = {vdd}*min(max(v(code_down) - 49, 0), 1)
bdown50 down[50] 0 v = {vdd}*min(max(v(code_down) - 50, 0), 1)
bdown51 down[51] 0 v = {vdd}*min(max(v(code_down) - 51, 0), 1)
bdown52 down[52] 0 v = {vdd}*min(max(v(code_down) - 52, 0), 1)
bdown53 down[53] 0 v = {vdd}*min(max(v(code_down) - 53, 0), 1)
bdown54 down[54] 0 v = {vdd}*min(max(v(code_down) - 54, 0), 1)
bdown55 down[55] 0 v = {vdd}*min(max(v(code_down) - 55, 0), 1)
bdown56 down[56] 0 v = {vdd}*min(max(v(code_down) - 56, 0), 1)
bdown57 down[57] 0 v = {vdd}*min(max(v(code_down) - 57, 0), 1)
bdown58 down[58] 0 v = {vdd}*min(max(v(code_down) - 58, 0), 1)
bdown59 down[59] 0 v = {vdd}*min(max(v(code_down) - 59, 0), 1)
bdown60 down[60] 0 v = {vdd}*min(max(v(code_down) - 60, 0), 1)
bdown61 down[61] 0 v = {vdd}*min(max(v(code_down) - 61, 0), 1)
bdown62 down[62] 0 v = {vdd}*min(max(v(code_down) - 62, 0), 1)
bdown63 down[63] 0 v = {vdd}*min(max(v(code_down) - 63, 0), 1)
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
