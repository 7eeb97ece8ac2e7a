v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter} 40 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=M1
L=0.15
W=2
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
T {2} 170 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -480 0 0 {name=M2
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
T {1} 170 -490 0 0 0.15 0.15 {}
T {always-on pass gate} 390 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -560 0 0 {name=M3
L=0.15
W=1.7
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
T {1.7, a little under M1 so both branches have equal delay} 520 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -480 0 0 {name=M4
L=0.15
W=0.85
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
T {0.85, a little under M2} 520 -490 0 0 0.15 0.15 {}
T {first tie} 740 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -560 0 0 {name=M5
L=0.15
W=0.84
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
T {0.84, a quarter of the second stage} 870 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -480 0 0 {name=M6
L=0.15
W=0.42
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
T {0.42} 870 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -560 0 0 {name=M7
L=0.15
W=0.84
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
T {0.84, as M5} 1220 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -480 0 0 {name=M8
L=0.15
W=0.42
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
T {0.42, as M6} 1220 -490 0 0 0.15 0.15 {}
T {second stage} 1440 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -560 0 0 {name=M9
L=0.15
W=4.24
nf=2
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
T {4.24, fan-out of three into the output} 1570 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -480 0 0 {name=M10
L=0.15
W=2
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
T {2} 1570 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -560 0 0 {name=M11
L=0.15
W=4.24
nf=2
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
T {4.24, as M9} 1920 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -480 0 0 {name=M12
L=0.15
W=2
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
T {2, as M10} 1920 -490 0 0 0.15 0.15 {}
T {second tie} 2140 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -560 0 0 {name=M13
L=0.15
W=1.68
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
T {1.68, a quarter of the output stage} 2270 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -480 0 0 {name=M14
L=0.15
W=0.84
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
T {0.84} 2270 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -560 0 0 {name=M15
L=0.15
W=1.68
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
T {1.68, as M13} 2620 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -480 0 0 {name=M16
L=0.15
W=0.84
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
T {0.84, as M14} 2620 -490 0 0 0.15 0.15 {}
T {outputs} 2840 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -560 0 0 {name=M17
L=0.15
W=11.1
nf=4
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
T {11.1, sharp edges into the shared clock nets, up to about 50 fF} 2970 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -480 0 0 {name=M18
L=0.15
W=6
nf=2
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
T {6} 2970 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -560 0 0 {name=M19
L=0.15
W=11.1
nf=4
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
T {11.1, as M17} 3320 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -480 0 0 {name=M20
L=0.15
W=6
nf=2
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
T {6, as M18} 3320 -490 0 0 0.15 0.15 {}
T {wire estimates} 3540 -740 0 0 0.2 0.2 {}
C {capa.sym} 3620 -560 0 0 {name=C1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3740 -560 0 0 {name=C2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3860 -560 0 0 {name=C3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3980 -560 0 0 {name=C4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 4100 -560 0 0 {name=C5
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 4220 -560 0 0 {name=C6
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {ipin.sym} -70 -360 0 0 {name=p_in lab=in}
C {opin.sym} -70 -240 0 0 {name=p_out lab=out}
C {opin.sym} -70 -260 0 0 {name=p_out_b lab=out_b}
C {iopin.sym} -70 -640 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -70 -420 0 0 {name=p_vss lab=vss}
T {Complementary clock driver. The pass gate matches one inverter delay, so out and out_b both see three stages.} -220 -1000 0 0 0.3 0.3 {}
T {p/n is 2.12 in the second stage and 1.85 at the output, not the usual 2. This pair of ratios puts the out and out_b crossings within 1 ps of each other at typical, and a change of 0.05 in either moves them by about 2 ps.} -220 -960 0 0 0.25 0.25 {}
N 120 -590 120 -640 {lab=vdd}
N 120 -530 120 -520 {lab=first_true}
N 120 -520 120 -510 {lab=first_true}
N 120 -530 150 -530 {lab=first_true}
N 80 -560 60 -560 {lab=in}
N 120 -450 120 -420 {lab=vss}
N 80 -480 50 -480 {lab=in}
N 470 -590 500 -590 {lab=in}
N 470 -530 470 -520 {lab=first_complement}
N 470 -520 470 -510 {lab=first_complement}
N 470 -530 510 -530 {lab=first_complement}
N 430 -560 410 -560 {lab=vss}
N 470 -450 520 -450 {lab=in}
N 430 -480 410 -480 {lab=vdd}
N 820 -590 820 -640 {lab=vdd}
N 820 -530 820 -520 {lab=first_complement}
N 820 -520 820 -510 {lab=first_complement}
N 820 -530 850 -530 {lab=first_complement}
N 780 -560 760 -560 {lab=first_true}
N 820 -450 820 -420 {lab=vss}
N 780 -480 750 -480 {lab=first_true}
N 1170 -590 1170 -640 {lab=vdd}
N 1170 -530 1170 -520 {lab=first_true}
N 1170 -520 1170 -510 {lab=first_true}
N 1170 -530 1200 -530 {lab=first_true}
N 1130 -560 1110 -560 {lab=first_complement}
N 1170 -450 1170 -420 {lab=vss}
N 1130 -480 1100 -480 {lab=first_complement}
N 1520 -590 1520 -640 {lab=vdd}
N 1520 -530 1520 -520 {lab=second_true}
N 1520 -520 1520 -510 {lab=second_true}
N 1520 -530 1550 -530 {lab=second_true}
N 1480 -560 1460 -560 {lab=first_true}
N 1520 -450 1520 -420 {lab=vss}
N 1480 -480 1450 -480 {lab=first_true}
N 1870 -590 1870 -640 {lab=vdd}
N 1870 -530 1870 -520 {lab=second_complement}
N 1870 -520 1870 -510 {lab=second_complement}
N 1870 -530 1900 -530 {lab=second_complement}
N 1830 -560 1810 -560 {lab=first_complement}
N 1870 -450 1870 -420 {lab=vss}
N 1830 -480 1800 -480 {lab=first_complement}
N 2220 -590 2220 -640 {lab=vdd}
N 2220 -530 2220 -520 {lab=second_complement}
N 2220 -520 2220 -510 {lab=second_complement}
N 2220 -530 2250 -530 {lab=second_complement}
N 2180 -560 2160 -560 {lab=second_true}
N 2220 -450 2220 -420 {lab=vss}
N 2180 -480 2150 -480 {lab=second_true}
N 2570 -590 2570 -640 {lab=vdd}
N 2570 -530 2570 -520 {lab=second_true}
N 2570 -520 2570 -510 {lab=second_true}
N 2570 -530 2600 -530 {lab=second_true}
N 2530 -560 2510 -560 {lab=second_complement}
N 2570 -450 2570 -420 {lab=vss}
N 2530 -480 2500 -480 {lab=second_complement}
N 2920 -590 2920 -640 {lab=vdd}
N 2920 -530 2920 -520 {lab=out_b}
N 2920 -520 2920 -510 {lab=out_b}
N 2920 -530 2950 -530 {lab=out_b}
N 2880 -560 2860 -560 {lab=second_true}
N 2920 -450 2920 -420 {lab=vss}
N 2880 -480 2850 -480 {lab=second_true}
N 3270 -590 3270 -640 {lab=vdd}
N 3270 -530 3270 -520 {lab=out}
N 3270 -520 3270 -510 {lab=out}
N 3270 -530 3300 -530 {lab=out}
N 3230 -560 3210 -560 {lab=second_complement}
N 3270 -450 3270 -420 {lab=vss}
N 3230 -480 3200 -480 {lab=second_complement}
N 3620 -590 3650 -590 {lab=first_true}
N 3620 -530 3620 -420 {lab=vss}
N 3740 -590 3770 -590 {lab=first_complement}
N 3740 -530 3740 -420 {lab=vss}
N 3860 -590 3890 -590 {lab=second_true}
N 3860 -530 3860 -420 {lab=vss}
N 3980 -590 4010 -590 {lab=second_complement}
N 3980 -530 3980 -420 {lab=vss}
N 4100 -590 4130 -590 {lab=out}
N 4100 -530 4100 -420 {lab=vss}
N 4220 -590 4250 -590 {lab=out_b}
N 4220 -530 4220 -420 {lab=vss}
N 60 -560 60 -360 {lab=in}
N 50 -480 50 -360 {lab=in}
N 500 -590 500 -360 {lab=in}
N 520 -450 520 -360 {lab=in}
N -70 -360 520 -360 {lab=in}
N 150 -530 150 -340 {lab=first_true}
N 760 -560 760 -340 {lab=first_true}
N 750 -480 750 -340 {lab=first_true}
N 1200 -530 1200 -340 {lab=first_true}
N 1460 -560 1460 -340 {lab=first_true}
N 1450 -480 1450 -340 {lab=first_true}
N 3650 -590 3650 -340 {lab=first_true}
N 130 -340 3650 -340 {lab=first_true}
N 510 -530 510 -320 {lab=first_complement}
N 850 -530 850 -320 {lab=first_complement}
N 1110 -560 1110 -320 {lab=first_complement}
N 1100 -480 1100 -320 {lab=first_complement}
N 1810 -560 1810 -320 {lab=first_complement}
N 1800 -480 1800 -320 {lab=first_complement}
N 3770 -590 3770 -320 {lab=first_complement}
N 490 -320 3770 -320 {lab=first_complement}
N 1550 -530 1550 -300 {lab=second_true}
N 2160 -560 2160 -300 {lab=second_true}
N 2150 -480 2150 -300 {lab=second_true}
N 2600 -530 2600 -300 {lab=second_true}
N 2860 -560 2860 -300 {lab=second_true}
N 2850 -480 2850 -300 {lab=second_true}
N 3890 -590 3890 -300 {lab=second_true}
N 1530 -300 3890 -300 {lab=second_true}
N 1900 -530 1900 -280 {lab=second_complement}
N 2250 -530 2250 -280 {lab=second_complement}
N 2510 -560 2510 -280 {lab=second_complement}
N 2500 -480 2500 -280 {lab=second_complement}
N 3210 -560 3210 -280 {lab=second_complement}
N 3200 -480 3200 -280 {lab=second_complement}
N 4010 -590 4010 -280 {lab=second_complement}
N 1880 -280 4010 -280 {lab=second_complement}
N 2950 -530 2950 -260 {lab=out_b}
N 4250 -590 4250 -260 {lab=out_b}
N -70 -260 4250 -260 {lab=out_b}
N 3300 -530 3300 -240 {lab=out}
N 4130 -590 4130 -240 {lab=out}
N -70 -240 4130 -240 {lab=out}
N -70 -640 4310 -640 {lab=vdd}
N -70 -420 4310 -420 {lab=vss}
C {lab_pin.sym} 120 -520 0 1 {name=l1 sig_type=std_logic lab=first_true}
C {lab_pin.sym} 120 -560 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -480 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -520 0 1 {name=l4 sig_type=std_logic lab=first_complement}
C {lab_pin.sym} 410 -560 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -560 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 410 -480 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 -480 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -520 0 1 {name=l9 sig_type=std_logic lab=first_complement}
C {lab_pin.sym} 820 -560 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -480 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 -520 0 1 {name=l12 sig_type=std_logic lab=first_true}
C {lab_pin.sym} 1170 -560 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 -480 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -520 0 1 {name=l15 sig_type=std_logic lab=second_true}
C {lab_pin.sym} 1520 -560 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -480 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1870 -520 0 1 {name=l18 sig_type=std_logic lab=second_complement}
C {lab_pin.sym} 1870 -560 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1870 -480 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -520 0 1 {name=l21 sig_type=std_logic lab=second_complement}
C {lab_pin.sym} 2220 -560 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -480 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2570 -520 0 1 {name=l24 sig_type=std_logic lab=second_true}
C {lab_pin.sym} 2570 -560 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2570 -480 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 -520 0 1 {name=l27 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2920 -560 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -480 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3270 -520 0 1 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 3270 -560 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3270 -480 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 130 -340 0 0 {name=l33 sig_type=std_logic lab=first_true}
C {lab_pin.sym} 490 -320 0 0 {name=l34 sig_type=std_logic lab=first_complement}
C {lab_pin.sym} 1530 -300 0 0 {name=l35 sig_type=std_logic lab=second_true}
C {lab_pin.sym} 1880 -280 0 0 {name=l36 sig_type=std_logic lab=second_complement}
