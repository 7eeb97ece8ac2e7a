* Calibration replica, each unit one sixteenth of a leg

* pull-up unit
* One sixteenth of the leg's 12 um PMOS, and the leg's resistor lengthened to
* sixteen times its resistance with one pair of contact heads. A stack of
* sixteen leg devices tracks a little better, but costs 32 devices a unit and
* made the whole lane too slow to simulate. The array-to-replica ratio is
* measured at every corner by the calibration bench.
.subckt replica_pull_up gate out vdd vss
xswitch poly gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.387 nrs=0.387 sa=0 sb=0 sd=0 mult=1 m=1
* 148.5 um gives 16.00 times the leg resistor at typical, heads included
xpoly poly out vss sky130_fd_pr__res_high_po_1p41 L=148.5 mult=1 m=1
.ends replica_pull_up

* pull-down unit
* The leg's 3.5 um NMOS at sixteen times the resistance would be 0.22 um wide,
* under the minimum, so the unit is 0.42 um at 0.29 um length.
.subckt replica_pull_down gate out vss
xpoly out poly vss sky130_fd_pr__res_high_po_1p41 L=148.5 mult=1 m=1
xswitch poly gate vss vss sky130_fd_pr__nfet_01v8 L=0.29 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
.ends replica_pull_down

* unit gates
* gate_a enables the pull-up held against rzq (sel = 0), gate_b and
* gate_down the pull-up and pull-down pair (sel = 1), so only the branch under
* comparison draws current. The NAND pair is 2 um, so a code or sel change
* settles within a few ns.
.subckt replica_gates up down sel sel_b gate_a gate_b gate_down vdd vss
* gate_a, NAND of up and sel_b
xa_p1 gate_a up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xa_p2 gate_a sel_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xa_n1 gate_a up a_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xa_n2 a_mid sel_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* gate_b, NAND of up and sel
xb_p1 gate_b up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xb_p2 gate_b sel vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xb_n1 gate_b up b_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xb_n2 b_mid sel vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* gate_down, NOR of down_b and sel_b
xdown_inv_p down_b down vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xdown_inv_n down_b down vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xd_p1 d_mid down_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd_p2 gate_down sel_b d_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd_n1 gate_down down_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xd_n2 gate_down sel_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends replica_gates

* one replica unit of each kind
.subckt replica_unit up down sel sel_b rzq pair vdd vss
xgates up down sel sel_b gate_a gate_b gate_down vdd vss replica_gates
xpull_up_a gate_a rzq vdd vss replica_pull_up
xpull_up_b gate_b pair vdd vss replica_pull_up
xpull_down gate_down pair vss replica_pull_down
.ends replica_unit

* An instance of this cell runs past 100 nodes, and there ngspice reads a
* node named like a parameter (vdd) as that parameter. Connect the supply
* through a node of another name.
.subckt replica
+ up[63] up[62] up[61] up[60] up[59] up[58] up[57] up[56] up[55] up[54] up[53] up[52] up[51] up[50] up[49] up[48] up[47] up[46] up[45] up[44] up[43] up[42] up[41] up[40] up[39] up[38] up[37] up[36] up[35] up[34] up[33] up[32] up[31] up[30] up[29] up[28] up[27] up[26] up[25] up[24] up[23] up[22] up[21] up[20] up[19] up[18] up[17] up[16] up[15] up[14] up[13] up[12] up[11] up[10] up[9] up[8] up[7] up[6] up[5] up[4] up[3] up[2] up[1] up[0]
+ down[63] down[62] down[61] down[60] down[59] down[58] down[57] down[56] down[55] down[54] down[53] down[52] down[51] down[50] down[49] down[48] down[47] down[46] down[45] down[44] down[43] down[42] down[41] down[40] down[39] down[38] down[37] down[36] down[35] down[34] down[33] down[32] down[31] down[30] down[29] down[28] down[27] down[26] down[25] down[24] down[23] down[22] down[21] down[20] down[19] down[18] down[17] down[16] down[15] down[14] down[13] down[12] down[11] down[10] down[9] down[8] down[7] down[6] down[5] down[4] down[3] down[2] down[1] down[0]
+ rzq sel x half vdd vss

* select
xsel_inv_p sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsel_inv_n sel_b sel vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* units
xunit0 up[0] down[0] sel sel_b rzq pair vdd vss replica_unit
xunit1 up[1] down[1] sel sel_b rzq pair vdd vss replica_unit
xunit2 up[2] down[2] sel sel_b rzq pair vdd vss replica_unit
xunit3 up[3] down[3] sel sel_b rzq pair vdd vss replica_unit
xunit4 up[4] down[4] sel sel_b rzq pair vdd vss replica_unit
xunit5 up[5] down[5] sel sel_b rzq pair vdd vss replica_unit
xunit6 up[6] down[6] sel sel_b rzq pair vdd vss replica_unit
xunit7 up[7] down[7] sel sel_b rzq pair vdd vss replica_unit
xunit8 up[8] down[8] sel sel_b rzq pair vdd vss replica_unit
xunit9 up[9] down[9] sel sel_b rzq pair vdd vss replica_unit
xunit10 up[10] down[10] sel sel_b rzq pair vdd vss replica_unit
xunit11 up[11] down[11] sel sel_b rzq pair vdd vss replica_unit
xunit12 up[12] down[12] sel sel_b rzq pair vdd vss replica_unit
xunit13 up[13] down[13] sel sel_b rzq pair vdd vss replica_unit
xunit14 up[14] down[14] sel sel_b rzq pair vdd vss replica_unit
xunit15 up[15] down[15] sel sel_b rzq pair vdd vss replica_unit
xunit16 up[16] down[16] sel sel_b rzq pair vdd vss replica_unit
xunit17 up[17] down[17] sel sel_b rzq pair vdd vss replica_unit
xunit18 up[18] down[18] sel sel_b rzq pair vdd vss replica_unit
xunit19 up[19] down[19] sel sel_b rzq pair vdd vss replica_unit
xunit20 up[20] down[20] sel sel_b rzq pair vdd vss replica_unit
xunit21 up[21] down[21] sel sel_b rzq pair vdd vss replica_unit
xunit22 up[22] down[22] sel sel_b rzq pair vdd vss replica_unit
xunit23 up[23] down[23] sel sel_b rzq pair vdd vss replica_unit
xunit24 up[24] down[24] sel sel_b rzq pair vdd vss replica_unit
xunit25 up[25] down[25] sel sel_b rzq pair vdd vss replica_unit
xunit26 up[26] down[26] sel sel_b rzq pair vdd vss replica_unit
xunit27 up[27] down[27] sel sel_b rzq pair vdd vss replica_unit
xunit28 up[28] down[28] sel sel_b rzq pair vdd vss replica_unit
xunit29 up[29] down[29] sel sel_b rzq pair vdd vss replica_unit
xunit30 up[30] down[30] sel sel_b rzq pair vdd vss replica_unit
xunit31 up[31] down[31] sel sel_b rzq pair vdd vss replica_unit
xunit32 up[32] down[32] sel sel_b rzq pair vdd vss replica_unit
xunit33 up[33] down[33] sel sel_b rzq pair vdd vss replica_unit
xunit34 up[34] down[34] sel sel_b rzq pair vdd vss replica_unit
xunit35 up[35] down[35] sel sel_b rzq pair vdd vss replica_unit
xunit36 up[36] down[36] sel sel_b rzq pair vdd vss replica_unit
xunit37 up[37] down[37] sel sel_b rzq pair vdd vss replica_unit
xunit38 up[38] down[38] sel sel_b rzq pair vdd vss replica_unit
xunit39 up[39] down[39] sel sel_b rzq pair vdd vss replica_unit
xunit40 up[40] down[40] sel sel_b rzq pair vdd vss replica_unit
xunit41 up[41] down[41] sel sel_b rzq pair vdd vss replica_unit
xunit42 up[42] down[42] sel sel_b rzq pair vdd vss replica_unit
xunit43 up[43] down[43] sel sel_b rzq pair vdd vss replica_unit
xunit44 up[44] down[44] sel sel_b rzq pair vdd vss replica_unit
xunit45 up[45] down[45] sel sel_b rzq pair vdd vss replica_unit
xunit46 up[46] down[46] sel sel_b rzq pair vdd vss replica_unit
xunit47 up[47] down[47] sel sel_b rzq pair vdd vss replica_unit
xunit48 up[48] down[48] sel sel_b rzq pair vdd vss replica_unit
xunit49 up[49] down[49] sel sel_b rzq pair vdd vss replica_unit
xunit50 up[50] down[50] sel sel_b rzq pair vdd vss replica_unit
xunit51 up[51] down[51] sel sel_b rzq pair vdd vss replica_unit
xunit52 up[52] down[52] sel sel_b rzq pair vdd vss replica_unit
xunit53 up[53] down[53] sel sel_b rzq pair vdd vss replica_unit
xunit54 up[54] down[54] sel sel_b rzq pair vdd vss replica_unit
xunit55 up[55] down[55] sel sel_b rzq pair vdd vss replica_unit
xunit56 up[56] down[56] sel sel_b rzq pair vdd vss replica_unit
xunit57 up[57] down[57] sel sel_b rzq pair vdd vss replica_unit
xunit58 up[58] down[58] sel sel_b rzq pair vdd vss replica_unit
xunit59 up[59] down[59] sel sel_b rzq pair vdd vss replica_unit
xunit60 up[60] down[60] sel sel_b rzq pair vdd vss replica_unit
xunit61 up[61] down[61] sel sel_b rzq pair vdd vss replica_unit
xunit62 up[62] down[62] sel sel_b rzq pair vdd vss replica_unit
xunit63 up[63] down[63] sel sel_b rzq pair vdd vss replica_unit

* output mux
* Transmission gates put rzq (sel = 0) or the pair node (sel = 1) on x. The
* comparator draws no DC current, so they add no error.
xmux_rzq_n x sel_b rzq vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmux_rzq_p x sel rzq vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmux_pair_n x sel pair vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmux_pair_p x sel_b pair vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* VDD/2 reference
* Eight leg resistors each way, interleaved in the layout, 54 uA.
xupper1 vdd upper1 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xupper2 upper1 upper2 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xupper3 upper2 upper3 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xupper4 upper3 upper4 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xupper5 upper4 upper5 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xupper6 upper5 upper6 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xupper7 upper6 upper7 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xupper8 upper7 half vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xlower1 half lower1 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xlower2 lower1 lower2 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xlower3 lower2 lower3 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xlower4 lower3 lower4 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xlower5 lower4 lower5 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xlower6 lower5 lower6 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xlower7 lower6 lower7 vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1
xlower8 lower7 vss vss sky130_fd_pr__res_high_po_1p41 L=8.0 mult=1 m=1

* wire estimate
cwire_rzq rzq vss 60f
cwire_pair pair vss 60f
cwire_x x vss 10f
cwire_half half vss 10f
.ends replica
