v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -900 -720 -900 -680 {lab=vdd}
N -1100 -720 -900 -720 {lab=vdd}
N -900 180 -900 220 {lab=vss}
N -1100 220 -900 220 {lab=vss}
N -900 -620 -840 -620 {lab=hi[72]}
N -900 -480 -840 -480 {lab=hi[72:0]}
N -900 -420 -840 -420 {lab=hi[71:0],t[156]}
N -900 -280 -840 -280 {lab=t[156:79],center,t[77:1]}
N -900 -220 -840 -220 {lab=t[155:79],center,t[77:0]}
N -900 -80 -840 -80 {lab=t[0],lo[72:1]}
N -900 -20 -840 -20 {lab=lo[72:0]}
N -900 120 -840 120 {lab=lo[0]}
N -1300 -320 -1300 -280 {lab=center}
N -1100 400 -940 400 {lab=tap[7:0]}
N -860 400 -800 400 {lab=s_b[7:0]}
N -800 400 -740 400 {lab=s_b[7:0]}
N -660 400 -600 400 {lab=s_t[7:0]}
N -960 580 -910 580 {lab=s_t[6]}
N -960 620 -910 620 {lab=s_t[5]}
N -790 600 -720 600 {lab=keep}
N -720 600 -690 600 {lab=keep}
N -610 600 -560 600 {lab=keep_b}
N 20 -630 95 -630 {lab=t[127:1:2]}
N 95 -630 170 -630 {lab=t[127:1:2]}
N 95 -670 95 -630 {lab=t[127:1:2]}
N 20 -480 170 -480 {lab=t[126:80:2],center,t[76:0:2]}
N -60 -480 20 -480 {lab=t[126:80:2],center,t[76:0:2]}
N 20 -570 170 -570 {lab=l0[63:0]}
N 170 -570 220 -570 {lab=l0[63:0]}
N 220 -570 220 -495 {lab=l0[63:0]}
N 220 -495 220 -420 {lab=l0[63:0]}
N 170 -420 220 -420 {lab=l0[63:0]}
N 20 -420 170 -420 {lab=l0[63:0]}
N 220 -495 300 -495 {lab=l0[63:0]}
N 110 -450 130 -450 {lab=64*s_t[0]}
N 110 -450 110 -370 {lab=64*s_t[0]}
N -40 -370 110 -370 {lab=64*s_t[0]}
N -40 -600 -40 -370 {lab=64*s_t[0]}
N -40 -600 -20 -600 {lab=64*s_t[0]}
N 110 -600 130 -600 {lab=64*s_b[0]}
N 110 -650 110 -600 {lab=64*s_b[0]}
N -70 -650 110 -650 {lab=64*s_b[0]}
N -70 -650 -70 -450 {lab=64*s_b[0]}
N -70 -450 -20 -450 {lab=64*s_b[0]}
N 570 -630 645 -630 {lab=l0[63:1:2]}
N 645 -630 720 -630 {lab=l0[63:1:2]}
N 645 -670 645 -630 {lab=l0[63:1:2]}
N 570 -480 720 -480 {lab=l0[62:0:2]}
N 490 -480 570 -480 {lab=l0[62:0:2]}
N 570 -570 720 -570 {lab=l1[31:0]}
N 720 -570 770 -570 {lab=l1[31:0]}
N 770 -570 770 -495 {lab=l1[31:0]}
N 770 -495 770 -420 {lab=l1[31:0]}
N 720 -420 770 -420 {lab=l1[31:0]}
N 570 -420 720 -420 {lab=l1[31:0]}
N 770 -495 850 -495 {lab=l1[31:0]}
N 660 -450 680 -450 {lab=32*s_t[1]}
N 660 -450 660 -370 {lab=32*s_t[1]}
N 510 -370 660 -370 {lab=32*s_t[1]}
N 510 -600 510 -370 {lab=32*s_t[1]}
N 510 -600 530 -600 {lab=32*s_t[1]}
N 660 -600 680 -600 {lab=32*s_b[1]}
N 660 -650 660 -600 {lab=32*s_b[1]}
N 480 -650 660 -650 {lab=32*s_b[1]}
N 480 -650 480 -450 {lab=32*s_b[1]}
N 480 -450 530 -450 {lab=32*s_b[1]}
N 1120 -630 1195 -630 {lab=l1[31:1:2]}
N 1195 -630 1270 -630 {lab=l1[31:1:2]}
N 1195 -670 1195 -630 {lab=l1[31:1:2]}
N 1120 -480 1270 -480 {lab=l1[30:0:2]}
N 1040 -480 1120 -480 {lab=l1[30:0:2]}
N 1120 -570 1270 -570 {lab=l2[15:0]}
N 1270 -570 1320 -570 {lab=l2[15:0]}
N 1320 -570 1320 -495 {lab=l2[15:0]}
N 1320 -495 1320 -420 {lab=l2[15:0]}
N 1270 -420 1320 -420 {lab=l2[15:0]}
N 1120 -420 1270 -420 {lab=l2[15:0]}
N 1320 -495 1400 -495 {lab=l2[15:0]}
N 1210 -450 1230 -450 {lab=16*s_t[2]}
N 1210 -450 1210 -370 {lab=16*s_t[2]}
N 1060 -370 1210 -370 {lab=16*s_t[2]}
N 1060 -600 1060 -370 {lab=16*s_t[2]}
N 1060 -600 1080 -600 {lab=16*s_t[2]}
N 1210 -600 1230 -600 {lab=16*s_b[2]}
N 1210 -650 1210 -600 {lab=16*s_b[2]}
N 1030 -650 1210 -650 {lab=16*s_b[2]}
N 1030 -650 1030 -450 {lab=16*s_b[2]}
N 1030 -450 1080 -450 {lab=16*s_b[2]}
N 1670 -630 1745 -630 {lab=l2[15:1:2]}
N 1745 -630 1820 -630 {lab=l2[15:1:2]}
N 1745 -670 1745 -630 {lab=l2[15:1:2]}
N 1670 -480 1820 -480 {lab=l2[14:0:2]}
N 1590 -480 1670 -480 {lab=l2[14:0:2]}
N 1670 -570 1820 -570 {lab=l3[7:0]}
N 1820 -570 1870 -570 {lab=l3[7:0]}
N 1870 -570 1870 -495 {lab=l3[7:0]}
N 1870 -495 1870 -420 {lab=l3[7:0]}
N 1820 -420 1870 -420 {lab=l3[7:0]}
N 1670 -420 1820 -420 {lab=l3[7:0]}
N 1870 -495 1950 -495 {lab=l3[7:0]}
N 1760 -450 1780 -450 {lab=8*s_t[3]}
N 1760 -450 1760 -370 {lab=8*s_t[3]}
N 1610 -370 1760 -370 {lab=8*s_t[3]}
N 1610 -600 1610 -370 {lab=8*s_t[3]}
N 1610 -600 1630 -600 {lab=8*s_t[3]}
N 1760 -600 1780 -600 {lab=8*s_b[3]}
N 1760 -650 1760 -600 {lab=8*s_b[3]}
N 1580 -650 1760 -650 {lab=8*s_b[3]}
N 1580 -650 1580 -450 {lab=8*s_b[3]}
N 1580 -450 1630 -450 {lab=8*s_b[3]}
N 20 -210 95 -210 {lab=l3[7:1:2]}
N 95 -210 170 -210 {lab=l3[7:1:2]}
N 95 -250 95 -210 {lab=l3[7:1:2]}
N 20 -60 170 -60 {lab=l3[6:0:2]}
N -60 -60 20 -60 {lab=l3[6:0:2]}
N 20 -150 170 -150 {lab=l4[3:0]}
N 170 -150 220 -150 {lab=l4[3:0]}
N 220 -150 220 -75 {lab=l4[3:0]}
N 220 -75 220 0 {lab=l4[3:0]}
N 170 0 220 0 {lab=l4[3:0]}
N 20 0 170 0 {lab=l4[3:0]}
N 220 -75 300 -75 {lab=l4[3:0]}
N 110 -30 130 -30 {lab=4*s_t[4]}
N 110 -30 110 50 {lab=4*s_t[4]}
N -40 50 110 50 {lab=4*s_t[4]}
N -40 -180 -40 50 {lab=4*s_t[4]}
N -40 -180 -20 -180 {lab=4*s_t[4]}
N 110 -180 130 -180 {lab=4*s_b[4]}
N 110 -230 110 -180 {lab=4*s_b[4]}
N -70 -230 110 -230 {lab=4*s_b[4]}
N -70 -230 -70 -30 {lab=4*s_b[4]}
N -70 -30 -20 -30 {lab=4*s_b[4]}
N 570 -210 645 -210 {lab=l4[3:1:2]}
N 645 -210 720 -210 {lab=l4[3:1:2]}
N 645 -250 645 -210 {lab=l4[3:1:2]}
N 570 -60 720 -60 {lab=l4[2:0:2]}
N 490 -60 570 -60 {lab=l4[2:0:2]}
N 570 -150 720 -150 {lab=l5[1:0]}
N 720 -150 770 -150 {lab=l5[1:0]}
N 770 -150 770 -75 {lab=l5[1:0]}
N 770 -75 770 0 {lab=l5[1:0]}
N 720 0 770 0 {lab=l5[1:0]}
N 570 0 720 0 {lab=l5[1:0]}
N 770 -75 850 -75 {lab=l5[1:0]}
N 660 -30 680 -30 {lab=2*s_t[5]}
N 660 -30 660 50 {lab=2*s_t[5]}
N 510 50 660 50 {lab=2*s_t[5]}
N 510 -180 510 50 {lab=2*s_t[5]}
N 510 -180 530 -180 {lab=2*s_t[5]}
N 660 -180 680 -180 {lab=2*s_b[5]}
N 660 -230 660 -180 {lab=2*s_b[5]}
N 480 -230 660 -230 {lab=2*s_b[5]}
N 480 -230 480 -30 {lab=2*s_b[5]}
N 480 -30 530 -30 {lab=2*s_b[5]}
N 1120 -210 1195 -210 {lab=l5[1:1:2]}
N 1195 -210 1270 -210 {lab=l5[1:1:2]}
N 1195 -250 1195 -210 {lab=l5[1:1:2]}
N 1120 -60 1270 -60 {lab=l5[0:0:2]}
N 1040 -60 1120 -60 {lab=l5[0:0:2]}
N 1120 -150 1270 -150 {lab=lower}
N 1270 -150 1320 -150 {lab=lower}
N 1320 -150 1320 -75 {lab=lower}
N 1320 -75 1320 0 {lab=lower}
N 1270 0 1320 0 {lab=lower}
N 1120 0 1270 0 {lab=lower}
N 1320 -75 1400 -75 {lab=lower}
N 1210 -30 1230 -30 {lab=s_t[6]}
N 1210 -30 1210 50 {lab=s_t[6]}
N 1060 50 1210 50 {lab=s_t[6]}
N 1060 -180 1060 50 {lab=s_t[6]}
N 1060 -180 1080 -180 {lab=s_t[6]}
N 1210 -180 1230 -180 {lab=s_b[6]}
N 1210 -230 1210 -180 {lab=s_b[6]}
N 1030 -230 1210 -230 {lab=s_b[6]}
N 1030 -230 1030 -30 {lab=s_b[6]}
N 1030 -30 1080 -30 {lab=s_b[6]}
N 1670 -210 1745 -210 {lab=t[155:129:2]}
N 1745 -210 1820 -210 {lab=t[155:129:2]}
N 1745 -250 1745 -210 {lab=t[155:129:2]}
N 1670 -60 1820 -60 {lab=t[154:128:2]}
N 1590 -60 1670 -60 {lab=t[154:128:2]}
N 1670 -150 1820 -150 {lab=u0[13:0]}
N 1820 -150 1870 -150 {lab=u0[13:0]}
N 1870 -150 1870 -75 {lab=u0[13:0]}
N 1870 -75 1870 0 {lab=u0[13:0]}
N 1820 0 1870 0 {lab=u0[13:0]}
N 1670 0 1820 0 {lab=u0[13:0]}
N 1870 -75 1950 -75 {lab=u0[13:0]}
N 1760 -30 1780 -30 {lab=14*s_t[0]}
N 1760 -30 1760 50 {lab=14*s_t[0]}
N 1610 50 1760 50 {lab=14*s_t[0]}
N 1610 -180 1610 50 {lab=14*s_t[0]}
N 1610 -180 1630 -180 {lab=14*s_t[0]}
N 1760 -180 1780 -180 {lab=14*s_b[0]}
N 1760 -230 1760 -180 {lab=14*s_b[0]}
N 1580 -230 1760 -230 {lab=14*s_b[0]}
N 1580 -230 1580 -30 {lab=14*s_b[0]}
N 1580 -30 1630 -30 {lab=14*s_b[0]}
N 20 210 95 210 {lab=u0[13:1:2]}
N 95 210 170 210 {lab=u0[13:1:2]}
N 95 170 95 210 {lab=u0[13:1:2]}
N 20 360 170 360 {lab=u0[12:0:2]}
N -60 360 20 360 {lab=u0[12:0:2]}
N 20 270 170 270 {lab=u1[6:0]}
N 170 270 220 270 {lab=u1[6:0]}
N 220 270 220 345 {lab=u1[6:0]}
N 220 345 220 420 {lab=u1[6:0]}
N 170 420 220 420 {lab=u1[6:0]}
N 20 420 170 420 {lab=u1[6:0]}
N 220 345 300 345 {lab=u1[6:0]}
N 110 390 130 390 {lab=7*s_t[1]}
N 110 390 110 470 {lab=7*s_t[1]}
N -40 470 110 470 {lab=7*s_t[1]}
N -40 240 -40 470 {lab=7*s_t[1]}
N -40 240 -20 240 {lab=7*s_t[1]}
N 110 240 130 240 {lab=7*s_b[1]}
N 110 190 110 240 {lab=7*s_b[1]}
N -70 190 110 190 {lab=7*s_b[1]}
N -70 190 -70 390 {lab=7*s_b[1]}
N -70 390 -20 390 {lab=7*s_b[1]}
N 570 210 645 210 {lab=t[156],u1[5:1:2]}
N 645 210 720 210 {lab=t[156],u1[5:1:2]}
N 645 170 645 210 {lab=t[156],u1[5:1:2]}
N 570 360 720 360 {lab=u1[6:0:2]}
N 490 360 570 360 {lab=u1[6:0:2]}
N 570 270 720 270 {lab=u2[3:0]}
N 720 270 770 270 {lab=u2[3:0]}
N 770 270 770 345 {lab=u2[3:0]}
N 770 345 770 420 {lab=u2[3:0]}
N 720 420 770 420 {lab=u2[3:0]}
N 570 420 720 420 {lab=u2[3:0]}
N 770 345 850 345 {lab=u2[3:0]}
N 660 390 680 390 {lab=4*s_t[2]}
N 660 390 660 470 {lab=4*s_t[2]}
N 510 470 660 470 {lab=4*s_t[2]}
N 510 240 510 470 {lab=4*s_t[2]}
N 510 240 530 240 {lab=4*s_t[2]}
N 660 240 680 240 {lab=4*s_b[2]}
N 660 190 660 240 {lab=4*s_b[2]}
N 480 190 660 190 {lab=4*s_b[2]}
N 480 190 480 390 {lab=4*s_b[2]}
N 480 390 530 390 {lab=4*s_b[2]}
N 1120 210 1195 210 {lab=u2[3:1:2]}
N 1195 210 1270 210 {lab=u2[3:1:2]}
N 1195 170 1195 210 {lab=u2[3:1:2]}
N 1120 360 1270 360 {lab=u2[2:0:2]}
N 1040 360 1120 360 {lab=u2[2:0:2]}
N 1120 270 1270 270 {lab=u3[1:0]}
N 1270 270 1320 270 {lab=u3[1:0]}
N 1320 270 1320 345 {lab=u3[1:0]}
N 1320 345 1320 420 {lab=u3[1:0]}
N 1270 420 1320 420 {lab=u3[1:0]}
N 1120 420 1270 420 {lab=u3[1:0]}
N 1320 345 1400 345 {lab=u3[1:0]}
N 1210 390 1230 390 {lab=2*s_t[3]}
N 1210 390 1210 470 {lab=2*s_t[3]}
N 1060 470 1210 470 {lab=2*s_t[3]}
N 1060 240 1060 470 {lab=2*s_t[3]}
N 1060 240 1080 240 {lab=2*s_t[3]}
N 1210 240 1230 240 {lab=2*s_b[3]}
N 1210 190 1210 240 {lab=2*s_b[3]}
N 1030 190 1210 190 {lab=2*s_b[3]}
N 1030 190 1030 390 {lab=2*s_b[3]}
N 1030 390 1080 390 {lab=2*s_b[3]}
N 1670 210 1745 210 {lab=u3[1]}
N 1745 210 1820 210 {lab=u3[1]}
N 1745 170 1745 210 {lab=u3[1]}
N 1670 360 1820 360 {lab=u3[0]}
N 1590 360 1670 360 {lab=u3[0]}
N 1670 270 1820 270 {lab=upper_near}
N 1820 270 1870 270 {lab=upper_near}
N 1870 270 1870 345 {lab=upper_near}
N 1870 345 1870 420 {lab=upper_near}
N 1820 420 1870 420 {lab=upper_near}
N 1670 420 1820 420 {lab=upper_near}
N 1870 345 1950 345 {lab=upper_near}
N 1760 390 1780 390 {lab=s_t[4]}
N 1760 390 1760 470 {lab=s_t[4]}
N 1610 470 1760 470 {lab=s_t[4]}
N 1610 240 1610 470 {lab=s_t[4]}
N 1610 240 1630 240 {lab=s_t[4]}
N 1760 240 1780 240 {lab=s_b[4]}
N 1760 190 1760 240 {lab=s_b[4]}
N 1580 190 1760 190 {lab=s_b[4]}
N 1580 190 1580 390 {lab=s_b[4]}
N 1580 390 1630 390 {lab=s_b[4]}
N 20 630 95 630 {lab=upper_near}
N 95 630 170 630 {lab=upper_near}
N 95 590 95 630 {lab=upper_near}
N 20 780 170 780 {lab=t[156]}
N -60 780 20 780 {lab=t[156]}
N 20 690 170 690 {lab=upper}
N 170 690 220 690 {lab=upper}
N 220 690 220 765 {lab=upper}
N 220 765 220 840 {lab=upper}
N 170 840 220 840 {lab=upper}
N 20 840 170 840 {lab=upper}
N 220 765 300 765 {lab=upper}
N 110 810 130 810 {lab=keep}
N 110 810 110 890 {lab=keep}
N -40 890 110 890 {lab=keep}
N -40 660 -40 890 {lab=keep}
N -40 660 -20 660 {lab=keep}
N 110 660 130 660 {lab=keep_b}
N 110 610 110 660 {lab=keep_b}
N -70 610 110 610 {lab=keep_b}
N -70 610 -70 810 {lab=keep_b}
N -70 810 -20 810 {lab=keep_b}
N 570 630 645 630 {lab=upper}
N 645 630 720 630 {lab=upper}
N 645 590 645 630 {lab=upper}
N 570 780 720 780 {lab=lower}
N 490 780 570 780 {lab=lower}
N 570 690 720 690 {lab=hold}
N 720 690 770 690 {lab=hold}
N 770 690 770 765 {lab=hold}
N 770 765 770 840 {lab=hold}
N 720 840 770 840 {lab=hold}
N 570 840 720 840 {lab=hold}
N 770 765 850 765 {lab=hold}
N 660 810 680 810 {lab=s_t[7]}
N 660 810 660 890 {lab=s_t[7]}
N 510 890 660 890 {lab=s_t[7]}
N 510 660 510 890 {lab=s_t[7]}
N 510 660 530 660 {lab=s_t[7]}
N 660 660 680 660 {lab=s_b[7]}
N 660 610 660 660 {lab=s_b[7]}
N 480 610 660 610 {lab=s_b[7]}
N 480 610 480 810 {lab=s_b[7]}
N 480 810 530 810 {lab=s_b[7]}
N 2400 -680 2400 -630 {lab=hold}
N 2400 -680 2550 -680 {lab=hold}
N 2550 -680 2720 -680 {lab=hold}
N 2720 -680 2720 -630 {lab=hold}
N 2720 -570 2870 -570 {lab=ref}
N 2870 -570 3000 -570 {lab=ref}
N 2640 -600 2680 -600 {lab=vdd}
N 2640 -740 2640 -600 {lab=vdd}
N 3320 -420 3320 -380 {lab=hold}
N 3320 -420 3400 -420 {lab=hold}
N 3320 -320 3320 -280 {lab=ref}
N 3320 -280 3400 -280 {lab=ref}
N 3240 -350 3280 -350 {lab=vss}
N 3620 -420 3620 -380 {lab=hold}
N 3620 -420 3700 -420 {lab=hold}
N 3620 -320 3620 -280 {lab=ref}
N 3620 -280 3700 -280 {lab=ref}
N 3540 -350 3580 -350 {lab=vss}
N 2720 -80 2720 -30 {lab=center}
N 2600 -80 2720 -80 {lab=center}
N 2720 30 2870 30 {lab=mid}
N 2870 30 3000 30 {lab=mid}
N 2640 0 2680 0 {lab=vdd}
N 3000 -570 3100 -570 {lab=ref}
N 3000 30 3100 30 {lab=mid}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 -650 0 0 {name=Rvdd
L=4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -920 -650 0 0 {name=l1 lab=vss}
T {Upper end, 74 units with Rtop. Same unit as a tap segment, so every tap is a ratio of the supply.} -870 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 -450 0 0 {name=Rtop[72:0]
L=4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -920 -450 0 0 {name=l2 lab=vss}
T {as Rvdd} -870 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 -250 0 0 {name=Rtap[155:0]
L=4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -920 -250 0 0 {name=l3 lab=vss}
T {Tap segments, one half step each: 6.22 mV at 1.89 V, 5.63 mV at 1.71 V. A 5.73 um by 4 um unit is about 300 ohm with its contact heads, so the 304 units draw about 20 uA at 1.8 V.} -870 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 -50 0 0 {name=Rbot[73:1]
L=4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -920 -50 0 0 {name=l4 lab=vss}
T {Lower end, mirror of the upper end} -870 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 150 0 0 {name=Rvss
L=4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -920 150 0 0 {name=l5 lab=vss}
T {as Rvdd} -870 140 0 0 0.2 0.2 {}
C {lab_wire.sym} -840 -620 0 0 {name=l6 sig_type=std_logic lab=hi[72]}
C {lab_wire.sym} -840 -480 0 0 {name=l7 sig_type=std_logic lab=hi[72:0]}
C {lab_wire.sym} -840 -420 0 0 {name=l8 sig_type=std_logic lab=hi[71:0],t[156]}
C {lab_wire.sym} -840 -280 0 0 {name=l9 sig_type=std_logic lab=t[156:79],center,t[77:1]}
C {lab_wire.sym} -840 -220 0 0 {name=l10 sig_type=std_logic lab=t[155:79],center,t[77:0]}
C {lab_wire.sym} -840 -80 0 0 {name=l11 sig_type=std_logic lab=t[0],lo[72:1]}
C {lab_wire.sym} -840 -20 0 0 {name=l12 sig_type=std_logic lab=lo[72:0]}
C {lab_wire.sym} -840 120 0 0 {name=l13 sig_type=std_logic lab=lo[0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 -250 0 0 {name=XCcenter model=cap_mim_m3_1 W=31 L=31 MF=3 spiceprefix=X}
C {lab_pin.sym} -1300 -220 0 0 {name=l14 lab=vss}
T {About 6 pF, three times the tap capacitor because the middle carries three sampler gates in the trim} -1270 -260 0 0 0.2 0.2 {}
C {lab_wire.sym} -1300 -320 0 0 {name=l15 sig_type=std_logic lab=center}
C {sky130_stdcells/inv_1.sym} -900 400 0 0 {name=Xsb[7:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {Minimum size, the code is static} -960 440 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -700 400 0 0 {name=Xst[7:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {as Xsb} -760 440 0 0 0.2 0.2 {}
C {lab_wire.sym} -800 400 0 0 {name=l16 sig_type=std_logic lab=s_b[7:0]}
C {lab_wire.sym} -600 400 0 0 {name=l17 sig_type=std_logic lab=s_t[7:0]}
C {sky130_stdcells/nor2_1.sym} -850 600 0 0 {name=Xkeep VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {Upper codes 28 to 127 all take tap 156, so a tap index past the end saturates} -910 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -650 600 0 0 {name=Xkeepb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {as Xsb} -710 640 0 0 0.2 0.2 {}
C {lab_wire.sym} -960 580 0 0 {name=l18 sig_type=std_logic lab=s_t[6]}
C {lab_wire.sym} -960 620 0 0 {name=l19 sig_type=std_logic lab=s_t[5]}
C {lab_wire.sym} -720 600 0 0 {name=l20 sig_type=std_logic lab=keep}
C {lab_wire.sym} -560 600 0 0 {name=l21 sig_type=std_logic lab=keep_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=Ml0a[63:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -600 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 -600 0 0 {name=Ml0c[63:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 -600 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=Ml0b[63:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -450 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 -450 0 0 {name=Ml0d[63:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 -450 0 0 {name=l25 lab=vdd}
C {lab_wire.sym} 95 -670 0 0 {name=l26 sig_type=std_logic lab=t[127:1:2]}
C {lab_wire.sym} -60 -480 0 0 {name=l27 sig_type=std_logic lab=t[126:80:2],center,t[76:0:2]}
C {lab_wire.sym} 300 -495 0 0 {name=l28 sig_type=std_logic lab=l0[63:0]}
C {lab_wire.sym} -40 -370 0 0 {name=l29 sig_type=std_logic lab=64*s_t[0]}
C {lab_wire.sym} -70 -650 0 0 {name=l30 sig_type=std_logic lab=64*s_b[0]}
T {1 um switches. The path is static, so the hold capacitor sets the settling.} -70 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -600 0 0 {name=Ml1a[31:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 570 -600 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=Ml1c[31:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -600 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 -450 0 0 {name=Ml1b[31:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 570 -450 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -450 0 0 {name=Ml1d[31:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -450 0 0 {name=l34 lab=vdd}
C {lab_wire.sym} 645 -670 0 0 {name=l35 sig_type=std_logic lab=l0[63:1:2]}
C {lab_wire.sym} 490 -480 0 0 {name=l36 sig_type=std_logic lab=l0[62:0:2]}
C {lab_wire.sym} 850 -495 0 0 {name=l37 sig_type=std_logic lab=l1[31:0]}
C {lab_wire.sym} 510 -370 0 0 {name=l38 sig_type=std_logic lab=32*s_t[1]}
C {lab_wire.sym} 480 -650 0 0 {name=l39 sig_type=std_logic lab=32*s_b[1]}
T {same switches} 480 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=Ml2a[15:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -600 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -600 0 0 {name=Ml2c[15:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1270 -600 0 0 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -450 0 0 {name=Ml2b[15:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -450 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -450 0 0 {name=Ml2d[15:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1270 -450 0 0 {name=l43 lab=vdd}
C {lab_wire.sym} 1195 -670 0 0 {name=l44 sig_type=std_logic lab=l1[31:1:2]}
C {lab_wire.sym} 1040 -480 0 0 {name=l45 sig_type=std_logic lab=l1[30:0:2]}
C {lab_wire.sym} 1400 -495 0 0 {name=l46 sig_type=std_logic lab=l2[15:0]}
C {lab_wire.sym} 1060 -370 0 0 {name=l47 sig_type=std_logic lab=16*s_t[2]}
C {lab_wire.sym} 1030 -650 0 0 {name=l48 sig_type=std_logic lab=16*s_b[2]}
T {same switches} 1030 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -600 0 0 {name=Ml3a[7:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1670 -600 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=Ml3c[7:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -600 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -450 0 0 {name=Ml3b[7:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1670 -450 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -450 0 0 {name=Ml3d[7:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -450 0 0 {name=l52 lab=vdd}
C {lab_wire.sym} 1745 -670 0 0 {name=l53 sig_type=std_logic lab=l2[15:1:2]}
C {lab_wire.sym} 1590 -480 0 0 {name=l54 sig_type=std_logic lab=l2[14:0:2]}
C {lab_wire.sym} 1950 -495 0 0 {name=l55 sig_type=std_logic lab=l3[7:0]}
C {lab_wire.sym} 1610 -370 0 0 {name=l56 sig_type=std_logic lab=8*s_t[3]}
C {lab_wire.sym} 1580 -650 0 0 {name=l57 sig_type=std_logic lab=8*s_b[3]}
T {same switches} 1580 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=Ml4a[3:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 -180 0 0 {name=Ml4c[3:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 -180 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=Ml4b[3:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 -30 0 0 {name=Ml4d[3:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 -30 0 0 {name=l61 lab=vdd}
C {lab_wire.sym} 95 -250 0 0 {name=l62 sig_type=std_logic lab=l3[7:1:2]}
C {lab_wire.sym} -60 -60 0 0 {name=l63 sig_type=std_logic lab=l3[6:0:2]}
C {lab_wire.sym} 300 -75 0 0 {name=l64 sig_type=std_logic lab=l4[3:0]}
C {lab_wire.sym} -40 50 0 0 {name=l65 sig_type=std_logic lab=4*s_t[4]}
C {lab_wire.sym} -70 -230 0 0 {name=l66 sig_type=std_logic lab=4*s_b[4]}
T {same switches} -70 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -180 0 0 {name=Ml5a[1:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 570 -180 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -180 0 0 {name=Ml5c[1:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -180 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 -30 0 0 {name=Ml5b[1:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 570 -30 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -30 0 0 {name=Ml5d[1:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 0 {name=l70 lab=vdd}
C {lab_wire.sym} 645 -250 0 0 {name=l71 sig_type=std_logic lab=l4[3:1:2]}
C {lab_wire.sym} 490 -60 0 0 {name=l72 sig_type=std_logic lab=l4[2:0:2]}
C {lab_wire.sym} 850 -75 0 0 {name=l73 sig_type=std_logic lab=l5[1:0]}
C {lab_wire.sym} 510 50 0 0 {name=l74 sig_type=std_logic lab=2*s_t[5]}
C {lab_wire.sym} 480 -230 0 0 {name=l75 sig_type=std_logic lab=2*s_b[5]}
T {same switches} 480 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=Ml6a
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -180 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -180 0 0 {name=Ml6c
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1270 -180 0 0 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -30 0 0 {name=Ml6b
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -30 0 0 {name=Ml6d
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1270 -30 0 0 {name=l79 lab=vdd}
C {lab_wire.sym} 1195 -250 0 0 {name=l80 sig_type=std_logic lab=l5[1:1:2]}
C {lab_wire.sym} 1040 -60 0 0 {name=l81 sig_type=std_logic lab=l5[0:0:2]}
C {lab_wire.sym} 1400 -75 0 0 {name=l82 sig_type=std_logic lab=lower}
C {lab_wire.sym} 1060 50 0 0 {name=l83 sig_type=std_logic lab=s_t[6]}
C {lab_wire.sym} 1030 -230 0 0 {name=l84 sig_type=std_logic lab=s_b[6]}
T {same switches} 1030 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -180 0 0 {name=Mu0a[13:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1670 -180 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -180 0 0 {name=Mu0c[13:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -180 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -30 0 0 {name=Mu0b[13:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1670 -30 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -30 0 0 {name=Mu0d[13:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 0 {name=l88 lab=vdd}
C {lab_wire.sym} 1745 -250 0 0 {name=l89 sig_type=std_logic lab=t[155:129:2]}
C {lab_wire.sym} 1590 -60 0 0 {name=l90 sig_type=std_logic lab=t[154:128:2]}
C {lab_wire.sym} 1950 -75 0 0 {name=l91 sig_type=std_logic lab=u0[13:0]}
C {lab_wire.sym} 1610 50 0 0 {name=l92 sig_type=std_logic lab=14*s_t[0]}
C {lab_wire.sym} 1580 -230 0 0 {name=l93 sig_type=std_logic lab=14*s_b[0]}
T {taps 128 to 155, same switches} 1580 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=Mu1a[6:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 240 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 240 0 0 {name=Mu1c[6:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 240 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 390 0 0 {name=Mu1b[6:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 390 0 0 {name=Mu1d[6:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 390 0 0 {name=l97 lab=vdd}
C {lab_wire.sym} 95 170 0 0 {name=l98 sig_type=std_logic lab=u0[13:1:2]}
C {lab_wire.sym} -60 360 0 0 {name=l99 sig_type=std_logic lab=u0[12:0:2]}
C {lab_wire.sym} 300 345 0 0 {name=l100 sig_type=std_logic lab=u1[6:0]}
C {lab_wire.sym} -40 470 0 0 {name=l101 sig_type=std_logic lab=7*s_t[1]}
C {lab_wire.sym} -70 190 0 0 {name=l102 sig_type=std_logic lab=7*s_b[1]}
T {same switches} -70 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 240 0 0 {name=Mu2a[3:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 570 240 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 240 0 0 {name=Mu2c[3:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 240 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 390 0 0 {name=Mu2b[3:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 570 390 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 390 0 0 {name=Mu2d[3:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 390 0 0 {name=l106 lab=vdd}
C {lab_wire.sym} 645 170 0 0 {name=l107 sig_type=std_logic lab=t[156],u1[5:1:2]}
C {lab_wire.sym} 490 360 0 0 {name=l108 sig_type=std_logic lab=u1[6:0:2]}
C {lab_wire.sym} 850 345 0 0 {name=l109 sig_type=std_logic lab=u2[3:0]}
C {lab_wire.sym} 510 470 0 0 {name=l110 sig_type=std_logic lab=4*s_t[2]}
C {lab_wire.sym} 480 190 0 0 {name=l111 sig_type=std_logic lab=4*s_b[2]}
T {Tap 156 stands in for the four codes past tap 155} 480 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 240 0 0 {name=Mu3a[1:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 240 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 240 0 0 {name=Mu3c[1:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1270 240 0 0 {name=l113 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 390 0 0 {name=Mu3b[1:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 390 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 390 0 0 {name=Mu3d[1:0]
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1270 390 0 0 {name=l115 lab=vdd}
C {lab_wire.sym} 1195 170 0 0 {name=l116 sig_type=std_logic lab=u2[3:1:2]}
C {lab_wire.sym} 1040 360 0 0 {name=l117 sig_type=std_logic lab=u2[2:0:2]}
C {lab_wire.sym} 1400 345 0 0 {name=l118 sig_type=std_logic lab=u3[1:0]}
C {lab_wire.sym} 1060 470 0 0 {name=l119 sig_type=std_logic lab=2*s_t[3]}
C {lab_wire.sym} 1030 190 0 0 {name=l120 sig_type=std_logic lab=2*s_b[3]}
T {same switches} 1030 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 240 0 0 {name=Mu4a
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1670 240 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=Mu4c
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 240 0 0 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1650 390 0 0 {name=Mu4b
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1670 390 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 390 0 0 {name=Mu4d
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 390 0 0 {name=l124 lab=vdd}
C {lab_wire.sym} 1745 170 0 0 {name=l125 sig_type=std_logic lab=u3[1]}
C {lab_wire.sym} 1590 360 0 0 {name=l126 sig_type=std_logic lab=u3[0]}
C {lab_wire.sym} 1950 345 0 0 {name=l127 sig_type=std_logic lab=upper_near}
C {lab_wire.sym} 1610 470 0 0 {name=l128 sig_type=std_logic lab=s_t[4]}
C {lab_wire.sym} 1580 190 0 0 {name=l129 sig_type=std_logic lab=s_b[4]}
T {same switches} 1580 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mclampa
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 660 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 660 0 0 {name=Mclampc
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 660 0 0 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 810 0 0 {name=Mclampb
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 810 0 0 {name=Mclampd
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 810 0 0 {name=l133 lab=vdd}
C {lab_wire.sym} 95 590 0 0 {name=l134 sig_type=std_logic lab=upper_near}
C {lab_wire.sym} -60 780 0 0 {name=l135 sig_type=std_logic lab=t[156]}
C {lab_wire.sym} 300 765 0 0 {name=l136 sig_type=std_logic lab=upper}
C {lab_wire.sym} -40 890 0 0 {name=l137 sig_type=std_logic lab=keep}
C {lab_wire.sym} -70 610 0 0 {name=l138 sig_type=std_logic lab=keep_b}
T {Tap 156 when bit 6 or bit 5 is set} -70 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 660 0 0 {name=Mtopa
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 570 660 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 660 0 0 {name=Mtopc
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 660 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 810 0 0 {name=Mtopb
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 570 810 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 810 0 0 {name=Mtopd
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 810 0 0 {name=l142 lab=vdd}
C {lab_wire.sym} 645 590 0 0 {name=l143 sig_type=std_logic lab=upper}
C {lab_wire.sym} 490 780 0 0 {name=l144 sig_type=std_logic lab=lower}
C {lab_wire.sym} 850 765 0 0 {name=l145 sig_type=std_logic lab=hold}
C {lab_wire.sym} 510 890 0 0 {name=l146 sig_type=std_logic lab=s_t[7]}
C {lab_wire.sym} 480 610 0 0 {name=l147 sig_type=std_logic lab=s_b[7]}
T {Bit 7 picks the upper branch} 480 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -600 0 0 {name=XChold model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -570 0 0 {name=l148 lab=vss}
T {About 2 pF, holds the tap against sampler kickback} 2430 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2700 -600 0 0 {name=Mref_n
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 2720 -600 0 0 {name=l149 lab=vss}
T {Always on, the same native switch as each sense mux path, so sig and ref see the same source} 2640 -560 0 0 0.2 0.2 {}
C {lab_wire.sym} 2550 -680 0 0 {name=l151 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2640 -740 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3300 -350 0 0 {name=Mdummy1_n
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 3320 -350 0 0 {name=l154 lab=vss}
T {Off, matches an idle sense mux path on sig} 3240 -310 0 0 0.2 0.2 {}
C {lab_wire.sym} 3400 -420 0 0 {name=l156 sig_type=std_logic lab=hold}
C {lab_wire.sym} 3400 -280 0 0 {name=l157 sig_type=std_logic lab=ref}
C {lab_pin.sym} 3240 -350 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3600 -350 0 0 {name=Mdummy2_n
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 3620 -350 0 0 {name=l160 lab=vss}
T {as Mdummy1_n} 3540 -310 0 0 0.2 0.2 {}
C {lab_wire.sym} 3700 -420 0 0 {name=l162 sig_type=std_logic lab=hold}
C {lab_wire.sym} 3700 -280 0 0 {name=l163 sig_type=std_logic lab=ref}
C {lab_pin.sym} 3540 -350 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2700 0 0 0 {name=Mmid_n
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 2720 0 0 0 {name=l166 lab=vss}
T {Always on, as Mref_n} 2640 40 0 0 0.2 0.2 {}
C {lab_wire.sym} 2600 -80 0 0 {name=l168 sig_type=std_logic lab=center}
C {lab_pin.sym} 2640 0 0 1 {name=l169 lab=vdd}
C {capa.sym} 3000 -540 0 0 {name=Cref
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3000 -510 0 0 {name=l171 lab=vss}
C {capa.sym} 3000 60 0 0 {name=Cmid
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3000 90 0 0 {name=l172 lab=vss}
T {wire estimate} 3020 -500 0 0 0.2 0.2 {}
T {wire estimate} 3020 100 0 0 0.2 0.2 {}
C {lab_wire.sym} -1100 400 0 0 {name=l173 sig_type=std_logic lab=tap[7:0]}
C {ipin.sym} -1300 400 0 0 {name=p174 lab=tap[7]}
C {ipin.sym} -1300 440 0 0 {name=p175 lab=tap[6]}
C {ipin.sym} -1300 480 0 0 {name=p176 lab=tap[5]}
C {ipin.sym} -1300 520 0 0 {name=p177 lab=tap[4]}
C {ipin.sym} -1300 560 0 0 {name=p178 lab=tap[3]}
C {ipin.sym} -1300 600 0 0 {name=p179 lab=tap[2]}
C {ipin.sym} -1300 640 0 0 {name=p180 lab=tap[1]}
C {ipin.sym} -1300 680 0 0 {name=p181 lab=tap[0]}
C {opin.sym} 3100 -570 0 0 {name=p182 lab=ref}
C {opin.sym} 3100 30 0 0 {name=p183 lab=mid}
C {opin.sym} 2600 -80 0 0 {name=p184 lab=center}
C {iopin.sym} -1100 -720 0 0 {name=p185 lab=vdd}
C {iopin.sym} -1100 220 0 0 {name=p186 lab=vss}
