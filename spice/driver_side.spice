* One side of the SST driver
* d_post carries the post stream already inverted: side P takes the post
* serializer's q_b and side N its q, so the legs pass main and post alike.

* An instance of this cell runs past 100 nodes, and there ngspice reads a
* node named like a parameter (vdd) as that parameter. Connect the supply
* through a node of another name.
.subckt driver_side d_main d_post
+ tap[63] tap[62] tap[61] tap[60] tap[59] tap[58] tap[57] tap[56] tap[55] tap[54] tap[53] tap[52] tap[51] tap[50] tap[49] tap[48] tap[47] tap[46] tap[45] tap[44] tap[43] tap[42] tap[41] tap[40] tap[39] tap[38] tap[37] tap[36] tap[35] tap[34] tap[33] tap[32] tap[31] tap[30] tap[29] tap[28] tap[27] tap[26] tap[25] tap[24] tap[23] tap[22] tap[21] tap[20] tap[19] tap[18] tap[17] tap[16] tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+ up[63] up[62] up[61] up[60] up[59] up[58] up[57] up[56] up[55] up[54] up[53] up[52] up[51] up[50] up[49] up[48] up[47] up[46] up[45] up[44] up[43] up[42] up[41] up[40] up[39] up[38] up[37] up[36] up[35] up[34] up[33] up[32] up[31] up[30] up[29] up[28] up[27] up[26] up[25] up[24] up[23] up[22] up[21] up[20] up[19] up[18] up[17] up[16] up[15] up[14] up[13] up[12] up[11] up[10] up[9] up[8] up[7] up[6] up[5] up[4] up[3] up[2] up[1] up[0]
+ down[63] down[62] down[61] down[60] down[59] down[58] down[57] down[56] down[55] down[54] down[53] down[52] down[51] down[50] down[49] down[48] down[47] down[46] down[45] down[44] down[43] down[42] down[41] down[40] down[39] down[38] down[37] down[36] down[35] down[34] down[33] down[32] down[31] down[30] down[29] down[28] down[27] down[26] down[25] down[24] down[23] down[22] down[21] down[20] down[19] down[18] down[17] down[16] down[15] down[14] down[13] down[12] down[11] down[10] down[9] down[8] down[7] down[6] down[5] down[4] down[3] down[2] down[1] down[0]
+ pad vdd vss

* main stream tree
* Both trees are the same two levels of predriver, so main and post see the
* same delay up to the leg inputs. Each branch serves the eight legs of one
* column, and the trunk reaches the eight branches over one matched H-tree.
xmain_root d_main main_trunk vdd vss predriver
xmain_branch0 main_trunk main0 vdd vss predriver
xmain_branch1 main_trunk main1 vdd vss predriver
xmain_branch2 main_trunk main2 vdd vss predriver
xmain_branch3 main_trunk main3 vdd vss predriver
xmain_branch4 main_trunk main4 vdd vss predriver
xmain_branch5 main_trunk main5 vdd vss predriver
xmain_branch6 main_trunk main6 vdd vss predriver
xmain_branch7 main_trunk main7 vdd vss predriver

* post stream tree
xpost_root d_post post_trunk vdd vss predriver
xpost_branch0 post_trunk post0 vdd vss predriver
xpost_branch1 post_trunk post1 vdd vss predriver
xpost_branch2 post_trunk post2 vdd vss predriver
xpost_branch3 post_trunk post3 vdd vss predriver
xpost_branch4 post_trunk post4 vdd vss predriver
xpost_branch5 post_trunk post5 vdd vss predriver
xpost_branch6 post_trunk post6 vdd vss predriver
xpost_branch7 post_trunk post7 vdd vss predriver

* legs, eight to a column
xleg0 main0 post0 tap[0] up[0] down[0] pad vdd vss driver_leg
xleg1 main0 post0 tap[1] up[1] down[1] pad vdd vss driver_leg
xleg2 main0 post0 tap[2] up[2] down[2] pad vdd vss driver_leg
xleg3 main0 post0 tap[3] up[3] down[3] pad vdd vss driver_leg
xleg4 main0 post0 tap[4] up[4] down[4] pad vdd vss driver_leg
xleg5 main0 post0 tap[5] up[5] down[5] pad vdd vss driver_leg
xleg6 main0 post0 tap[6] up[6] down[6] pad vdd vss driver_leg
xleg7 main0 post0 tap[7] up[7] down[7] pad vdd vss driver_leg
xleg8 main1 post1 tap[8] up[8] down[8] pad vdd vss driver_leg
xleg9 main1 post1 tap[9] up[9] down[9] pad vdd vss driver_leg
xleg10 main1 post1 tap[10] up[10] down[10] pad vdd vss driver_leg
xleg11 main1 post1 tap[11] up[11] down[11] pad vdd vss driver_leg
xleg12 main1 post1 tap[12] up[12] down[12] pad vdd vss driver_leg
xleg13 main1 post1 tap[13] up[13] down[13] pad vdd vss driver_leg
xleg14 main1 post1 tap[14] up[14] down[14] pad vdd vss driver_leg
xleg15 main1 post1 tap[15] up[15] down[15] pad vdd vss driver_leg
xleg16 main2 post2 tap[16] up[16] down[16] pad vdd vss driver_leg
xleg17 main2 post2 tap[17] up[17] down[17] pad vdd vss driver_leg
xleg18 main2 post2 tap[18] up[18] down[18] pad vdd vss driver_leg
xleg19 main2 post2 tap[19] up[19] down[19] pad vdd vss driver_leg
xleg20 main2 post2 tap[20] up[20] down[20] pad vdd vss driver_leg
xleg21 main2 post2 tap[21] up[21] down[21] pad vdd vss driver_leg
xleg22 main2 post2 tap[22] up[22] down[22] pad vdd vss driver_leg
xleg23 main2 post2 tap[23] up[23] down[23] pad vdd vss driver_leg
xleg24 main3 post3 tap[24] up[24] down[24] pad vdd vss driver_leg
xleg25 main3 post3 tap[25] up[25] down[25] pad vdd vss driver_leg
xleg26 main3 post3 tap[26] up[26] down[26] pad vdd vss driver_leg
xleg27 main3 post3 tap[27] up[27] down[27] pad vdd vss driver_leg
xleg28 main3 post3 tap[28] up[28] down[28] pad vdd vss driver_leg
xleg29 main3 post3 tap[29] up[29] down[29] pad vdd vss driver_leg
xleg30 main3 post3 tap[30] up[30] down[30] pad vdd vss driver_leg
xleg31 main3 post3 tap[31] up[31] down[31] pad vdd vss driver_leg
xleg32 main4 post4 tap[32] up[32] down[32] pad vdd vss driver_leg
xleg33 main4 post4 tap[33] up[33] down[33] pad vdd vss driver_leg
xleg34 main4 post4 tap[34] up[34] down[34] pad vdd vss driver_leg
xleg35 main4 post4 tap[35] up[35] down[35] pad vdd vss driver_leg
xleg36 main4 post4 tap[36] up[36] down[36] pad vdd vss driver_leg
xleg37 main4 post4 tap[37] up[37] down[37] pad vdd vss driver_leg
xleg38 main4 post4 tap[38] up[38] down[38] pad vdd vss driver_leg
xleg39 main4 post4 tap[39] up[39] down[39] pad vdd vss driver_leg
xleg40 main5 post5 tap[40] up[40] down[40] pad vdd vss driver_leg
xleg41 main5 post5 tap[41] up[41] down[41] pad vdd vss driver_leg
xleg42 main5 post5 tap[42] up[42] down[42] pad vdd vss driver_leg
xleg43 main5 post5 tap[43] up[43] down[43] pad vdd vss driver_leg
xleg44 main5 post5 tap[44] up[44] down[44] pad vdd vss driver_leg
xleg45 main5 post5 tap[45] up[45] down[45] pad vdd vss driver_leg
xleg46 main5 post5 tap[46] up[46] down[46] pad vdd vss driver_leg
xleg47 main5 post5 tap[47] up[47] down[47] pad vdd vss driver_leg
xleg48 main6 post6 tap[48] up[48] down[48] pad vdd vss driver_leg
xleg49 main6 post6 tap[49] up[49] down[49] pad vdd vss driver_leg
xleg50 main6 post6 tap[50] up[50] down[50] pad vdd vss driver_leg
xleg51 main6 post6 tap[51] up[51] down[51] pad vdd vss driver_leg
xleg52 main6 post6 tap[52] up[52] down[52] pad vdd vss driver_leg
xleg53 main6 post6 tap[53] up[53] down[53] pad vdd vss driver_leg
xleg54 main6 post6 tap[54] up[54] down[54] pad vdd vss driver_leg
xleg55 main6 post6 tap[55] up[55] down[55] pad vdd vss driver_leg
xleg56 main7 post7 tap[56] up[56] down[56] pad vdd vss driver_leg
xleg57 main7 post7 tap[57] up[57] down[57] pad vdd vss driver_leg
xleg58 main7 post7 tap[58] up[58] down[58] pad vdd vss driver_leg
xleg59 main7 post7 tap[59] up[59] down[59] pad vdd vss driver_leg
xleg60 main7 post7 tap[60] up[60] down[60] pad vdd vss driver_leg
xleg61 main7 post7 tap[61] up[61] down[61] pad vdd vss driver_leg
xleg62 main7 post7 tap[62] up[62] down[62] pad vdd vss driver_leg
xleg63 main7 post7 tap[63] up[63] down[63] pad vdd vss driver_leg

xpad pad vdd vss esd_pad
.ends driver_side
