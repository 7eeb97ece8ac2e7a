v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch on d1} 40 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=M1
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
T {0.84, light load on hold_b} 170 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -480 0 0 {name=M2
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
T {0.84, as M1} 170 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=M3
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
T {0.42, as M4} 170 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -320 0 0 {name=M4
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
T {0.42, light load on hold_b} 170 -330 0 0 0.15 0.15 {}
T {hold inverter} 440 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -560 0 0 {name=M5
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
T {0.84, drives two legs} 570 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -480 0 0 {name=M6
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
T {0.42} 570 -490 0 0 0.15 0.15 {}
T {keeper} 840 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -560 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
T {minimum} 970 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -480 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
T {minimum, off while the latch is open} 970 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M9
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
T {minimum, off while the latch is open} 970 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=M10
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
T {minimum} 970 -330 0 0 0.15 0.15 {}
T {early leg, d0 while clk is low} 1240 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -560 0 0 {name=M11
L=0.15
W=2.14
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
T {2.14, clock at the rail. 3% under M15, since the bits shown from the falling clk edge came 3.4 ps early at ss} 1370 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -480 0 0 {name=M12
L=0.15
W=2.2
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
T {2.2, p stack 2.6 times the n stack} 1370 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=M13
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
T {0.84, data next to select} 1370 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -320 0 0 {name=M14
L=0.15
W=0.82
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
T {0.82, clock at the rail, 3% under M18 as M11} 1370 -330 0 0 0.15 0.15 {}
T {late leg, held d1 while clk is high} 1640 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -560 0 0 {name=M15
L=0.15
W=2.2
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
T {2.2, clock at the rail} 1770 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -480 0 0 {name=M16
L=0.15
W=2.2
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
T {2.2, as M12} 1770 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=M17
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
T {0.84, as M13} 1770 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -320 0 0 {name=M18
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
T {0.84, clock at the rail} 1770 -330 0 0 0.15 0.15 {}
T {q driver, a predriver input and wire, about 15 fF} 2040 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -560 0 0 {name=M19
L=0.15
W=3.8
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
T {3.8, with the cross_pair centres q to q_b skew} 2170 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -480 0 0 {name=M20
L=0.15
W=1.5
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
T {1.5, 2 Gb/s into 15 fF} 2170 -490 0 0 0.15 0.15 {}
T {wire estimates} 2440 -740 0 0 0.2 0.2 {}
C {capa.sym} 2520 -560 0 0 {name=C1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2640 -560 0 0 {name=C2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2760 -560 0 0 {name=C3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {ipin.sym} -90 -100 0 0 {name=p_d0 lab=d0}
C {ipin.sym} -90 -200 0 0 {name=p_d1 lab=d1}
C {ipin.sym} -90 -160 0 0 {name=p_clk lab=clk}
C {ipin.sym} -90 -180 0 0 {name=p_clk_b lab=clk_b}
C {opin.sym} -90 -60 0 0 {name=p_q lab=q}
C {iopin.sym} -90 -640 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -90 -260 0 0 {name=p_vss lab=vss}
T {Half-rate 2:1 mux. d1 is caught at the rising edge of clk and shown while clk is high, d0 is shown while clk is low.} -220 -1000 0 0 0.3 0.3 {}
T {In both legs the data device sits next to select and the clock device at the rail. The other order lets the idle stack node share charge with select, which moved the edges by 10 ps with the bit sent two bits earlier.} -220 -960 0 0 0.25 0.25 {}
T {Rise and fall through the legs differ by -24 to +20 ps over the corners. In the last stage the cross_pair on q and q_b takes that out.} -220 -920 0 0 0.25 0.25 {}
N 120 -590 120 -640 {lab=vdd}
N 120 -530 120 -520 {lab=latch_p}
N 120 -520 120 -510 {lab=latch_p}
N 80 -560 60 -560 {lab=d1}
N 120 -450 120 -440 {lab=hold_b}
N 120 -440 120 -430 {lab=hold_b}
N 120 -450 150 -450 {lab=hold_b}
N 80 -480 50 -480 {lab=clk}
N 120 -370 120 -360 {lab=latch_n}
N 120 -360 120 -350 {lab=latch_n}
N 80 -400 40 -400 {lab=clk_b}
N 120 -290 120 -260 {lab=vss}
N 80 -320 30 -320 {lab=d1}
N 520 -590 520 -640 {lab=vdd}
N 520 -530 520 -520 {lab=hold}
N 520 -520 520 -510 {lab=hold}
N 520 -530 550 -530 {lab=hold}
N 480 -560 460 -560 {lab=hold_b}
N 520 -450 520 -260 {lab=vss}
N 480 -480 450 -480 {lab=hold_b}
N 920 -590 920 -640 {lab=vdd}
N 920 -530 920 -520 {lab=keep_p}
N 920 -520 920 -510 {lab=keep_p}
N 880 -560 860 -560 {lab=hold}
N 920 -450 920 -440 {lab=hold_b}
N 920 -440 920 -430 {lab=hold_b}
N 920 -450 950 -450 {lab=hold_b}
N 880 -480 850 -480 {lab=clk_b}
N 920 -370 920 -360 {lab=keep_n}
N 920 -360 920 -350 {lab=keep_n}
N 880 -400 840 -400 {lab=clk}
N 920 -290 920 -260 {lab=vss}
N 880 -320 830 -320 {lab=hold}
N 1320 -590 1320 -640 {lab=vdd}
N 1320 -530 1320 -520 {lab=early_p}
N 1320 -520 1320 -510 {lab=early_p}
N 1280 -560 1260 -560 {lab=clk}
N 1320 -450 1320 -440 {lab=select}
N 1320 -440 1320 -430 {lab=select}
N 1320 -450 1350 -450 {lab=select}
N 1280 -480 1250 -480 {lab=d0}
N 1320 -370 1320 -360 {lab=early_n}
N 1320 -360 1320 -350 {lab=early_n}
N 1280 -400 1240 -400 {lab=d0}
N 1320 -290 1320 -260 {lab=vss}
N 1280 -320 1230 -320 {lab=clk_b}
N 1720 -590 1720 -640 {lab=vdd}
N 1720 -530 1720 -520 {lab=late_p}
N 1720 -520 1720 -510 {lab=late_p}
N 1680 -560 1660 -560 {lab=clk_b}
N 1720 -450 1720 -440 {lab=select}
N 1720 -440 1720 -430 {lab=select}
N 1720 -450 1750 -450 {lab=select}
N 1680 -480 1650 -480 {lab=hold}
N 1720 -370 1720 -360 {lab=late_n}
N 1720 -360 1720 -350 {lab=late_n}
N 1680 -400 1640 -400 {lab=hold}
N 1720 -290 1720 -260 {lab=vss}
N 1680 -320 1630 -320 {lab=clk}
N 2120 -590 2120 -640 {lab=vdd}
N 2120 -530 2120 -520 {lab=q}
N 2120 -520 2120 -510 {lab=q}
N 2120 -530 2150 -530 {lab=q}
N 2080 -560 2060 -560 {lab=select}
N 2120 -450 2120 -260 {lab=vss}
N 2080 -480 2050 -480 {lab=select}
N 2520 -590 2550 -590 {lab=select}
N 2520 -530 2520 -260 {lab=vss}
N 2640 -590 2670 -590 {lab=hold}
N 2640 -530 2640 -260 {lab=vss}
N 2760 -590 2790 -590 {lab=q}
N 2760 -530 2760 -260 {lab=vss}
N 60 -560 60 -200 {lab=d1}
N 30 -320 30 -200 {lab=d1}
N -90 -200 60 -200 {lab=d1}
N 40 -400 40 -180 {lab=clk_b}
N 850 -480 850 -180 {lab=clk_b}
N 1230 -320 1230 -180 {lab=clk_b}
N 1660 -560 1660 -180 {lab=clk_b}
N -90 -180 1660 -180 {lab=clk_b}
N 50 -480 50 -160 {lab=clk}
N 840 -400 840 -160 {lab=clk}
N 1260 -560 1260 -160 {lab=clk}
N 1630 -320 1630 -160 {lab=clk}
N -90 -160 1630 -160 {lab=clk}
N 150 -450 150 -140 {lab=hold_b}
N 460 -560 460 -140 {lab=hold_b}
N 450 -480 450 -140 {lab=hold_b}
N 950 -450 950 -140 {lab=hold_b}
N 130 -140 950 -140 {lab=hold_b}
N 550 -530 550 -120 {lab=hold}
N 860 -560 860 -120 {lab=hold}
N 830 -320 830 -120 {lab=hold}
N 1650 -480 1650 -120 {lab=hold}
N 1640 -400 1640 -120 {lab=hold}
N 2670 -590 2670 -120 {lab=hold}
N 530 -120 2670 -120 {lab=hold}
N 1250 -480 1250 -100 {lab=d0}
N 1240 -400 1240 -100 {lab=d0}
N -90 -100 1250 -100 {lab=d0}
N 1350 -450 1350 -80 {lab=select}
N 1750 -450 1750 -80 {lab=select}
N 2060 -560 2060 -80 {lab=select}
N 2050 -480 2050 -80 {lab=select}
N 2550 -590 2550 -80 {lab=select}
N 1330 -80 2550 -80 {lab=select}
N 2150 -530 2150 -60 {lab=q}
N 2790 -590 2790 -60 {lab=q}
N -90 -60 2790 -60 {lab=q}
N -90 -640 2850 -640 {lab=vdd}
N -90 -260 2850 -260 {lab=vss}
N 120 -560 140 -560 {lab=vdd}
N 140 -560 140 -640 {lab=vdd}
N 120 -480 140 -480 {lab=vdd}
N 140 -480 140 -640 {lab=vdd}
N 120 -400 140 -400 {lab=vss}
N 140 -400 140 -260 {lab=vss}
N 120 -320 140 -320 {lab=vss}
N 140 -320 140 -260 {lab=vss}
N 520 -560 540 -560 {lab=vdd}
N 540 -560 540 -640 {lab=vdd}
N 520 -480 540 -480 {lab=vss}
N 540 -480 540 -260 {lab=vss}
N 920 -560 940 -560 {lab=vdd}
N 940 -560 940 -640 {lab=vdd}
N 920 -480 940 -480 {lab=vdd}
N 940 -480 940 -640 {lab=vdd}
N 920 -400 940 -400 {lab=vss}
N 940 -400 940 -260 {lab=vss}
N 920 -320 940 -320 {lab=vss}
N 940 -320 940 -260 {lab=vss}
N 1320 -560 1340 -560 {lab=vdd}
N 1340 -560 1340 -640 {lab=vdd}
N 1320 -480 1340 -480 {lab=vdd}
N 1340 -480 1340 -640 {lab=vdd}
N 1320 -400 1340 -400 {lab=vss}
N 1340 -400 1340 -260 {lab=vss}
N 1320 -320 1340 -320 {lab=vss}
N 1340 -320 1340 -260 {lab=vss}
N 1720 -560 1740 -560 {lab=vdd}
N 1740 -560 1740 -640 {lab=vdd}
N 1720 -480 1740 -480 {lab=vdd}
N 1740 -480 1740 -640 {lab=vdd}
N 1720 -400 1740 -400 {lab=vss}
N 1740 -400 1740 -260 {lab=vss}
N 1720 -320 1740 -320 {lab=vss}
N 1740 -320 1740 -260 {lab=vss}
N 2120 -560 2140 -560 {lab=vdd}
N 2140 -560 2140 -640 {lab=vdd}
N 2120 -480 2140 -480 {lab=vss}
N 2140 -480 2140 -260 {lab=vss}
C {lab_pin.sym} 120 -520 0 1 {name=l1 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 120 -440 0 1 {name=l3 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 120 -360 0 1 {name=l5 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 520 -520 0 1 {name=l8 sig_type=std_logic lab=hold}
C {lab_pin.sym} 920 -520 0 1 {name=l11 sig_type=std_logic lab=keep_p}
C {lab_pin.sym} 920 -440 0 1 {name=l13 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 920 -360 0 1 {name=l15 sig_type=std_logic lab=keep_n}
C {lab_pin.sym} 1320 -520 0 1 {name=l18 sig_type=std_logic lab=early_p}
C {lab_pin.sym} 1320 -440 0 1 {name=l20 sig_type=std_logic lab=select}
C {lab_pin.sym} 1320 -360 0 1 {name=l22 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 1720 -520 0 1 {name=l25 sig_type=std_logic lab=late_p}
C {lab_pin.sym} 1720 -440 0 1 {name=l27 sig_type=std_logic lab=select}
C {lab_pin.sym} 1720 -360 0 1 {name=l29 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 2120 -520 0 1 {name=l32 sig_type=std_logic lab=q}
C {lab_pin.sym} 130 -140 0 0 {name=l35 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 530 -120 0 0 {name=l36 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1330 -80 0 0 {name=l37 sig_type=std_logic lab=select}
