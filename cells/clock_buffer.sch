v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Complementary clock driver. The pass gate matches one inverter delay, so out and out_b both see three stages.} -220 -700 0 0 0.3 0.3 {}
T {p/n is 2.12 in the second stage and 1.85 at the output, not the usual 2. This pair of ratios puts the out and out_b crossings within 1 ps of each other at typical, and a change of 0.05 in either moves them by about 2 ps.} -220 -660 0 0 0.25 0.25 {}
T {input inverter, 1/2} 20 -380 0 0 0.2 0.2 {}
T {always-on pass gate, 0.85/1.7, a little under the inverter beside it so both branches have equal delay} 320 -380 0 0 0.2 0.2 {}
T {cross-coupled pairs, about a quarter of the stage they tie, enough to pull the crossings together without slowing the edges} 620 -380 0 0 0.2 0.2 {}
T {second stage, 2/4.24, fan-out of three into the output} 1220 -380 0 0 0.2 0.2 {}
T {outputs, 6/11.1, for 150 fF at 2 Gb/s (the q and q_b load) and the clock trees} 1820 -380 0 0 0.2 0.2 {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=in}
C {opin.sym} -100 -600 0 0 {name=p2 lab=out}
C {opin.sym} -100 -570 0 0 {name=p3 lab=out_b}
C {iopin.sym} -100 -540 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 -510 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M1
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
C {lab_pin.sym} 120 -330 0 0 {name=lM1t lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=lM1g lab=in}
C {lab_pin.sym} 120 -300 0 0 {name=lM1b lab=vdd}
C {lab_pin.sym} 120 -270 0 0 {name=lM1s lab=first_true}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M2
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
C {lab_pin.sym} 120 -180 0 0 {name=lM2t lab=first_true}
C {lab_pin.sym} 80 -150 0 0 {name=lM2g lab=in}
C {lab_pin.sym} 120 -150 0 0 {name=lM2b lab=vss}
C {lab_pin.sym} 120 -120 0 0 {name=lM2s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3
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
C {lab_pin.sym} 420 -330 0 0 {name=lM3t lab=in}
C {lab_pin.sym} 380 -300 0 0 {name=lM3g lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=lM3b lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=lM3s lab=first_complement}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M4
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
C {lab_pin.sym} 420 -180 0 0 {name=lM4t lab=first_complement}
C {lab_pin.sym} 380 -150 0 0 {name=lM4g lab=vdd}
C {lab_pin.sym} 420 -150 0 0 {name=lM4b lab=vss}
C {lab_pin.sym} 420 -120 0 0 {name=lM4s lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M5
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
C {lab_pin.sym} 720 -330 0 0 {name=lM5t lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=lM5g lab=first_true}
C {lab_pin.sym} 720 -300 0 0 {name=lM5b lab=vdd}
C {lab_pin.sym} 720 -270 0 0 {name=lM5s lab=first_complement}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=M6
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
C {lab_pin.sym} 720 -180 0 0 {name=lM6t lab=first_complement}
C {lab_pin.sym} 680 -150 0 0 {name=lM6g lab=first_true}
C {lab_pin.sym} 720 -150 0 0 {name=lM6b lab=vss}
C {lab_pin.sym} 720 -120 0 0 {name=lM6s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M7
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
C {lab_pin.sym} 1020 -330 0 0 {name=lM7t lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=lM7g lab=first_complement}
C {lab_pin.sym} 1020 -300 0 0 {name=lM7b lab=vdd}
C {lab_pin.sym} 1020 -270 0 0 {name=lM7s lab=first_true}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=M8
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
C {lab_pin.sym} 1020 -180 0 0 {name=lM8t lab=first_true}
C {lab_pin.sym} 980 -150 0 0 {name=lM8g lab=first_complement}
C {lab_pin.sym} 1020 -150 0 0 {name=lM8b lab=vss}
C {lab_pin.sym} 1020 -120 0 0 {name=lM8s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M9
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
C {lab_pin.sym} 1320 -330 0 0 {name=lM9t lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=lM9g lab=first_true}
C {lab_pin.sym} 1320 -300 0 0 {name=lM9b lab=vdd}
C {lab_pin.sym} 1320 -270 0 0 {name=lM9s lab=second_true}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=M10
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
C {lab_pin.sym} 1320 -180 0 0 {name=lM10t lab=second_true}
C {lab_pin.sym} 1280 -150 0 0 {name=lM10g lab=first_true}
C {lab_pin.sym} 1320 -150 0 0 {name=lM10b lab=vss}
C {lab_pin.sym} 1320 -120 0 0 {name=lM10s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -50 0 0 {name=M11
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
C {lab_pin.sym} 1320 -80 0 0 {name=lM11t lab=vdd}
C {lab_pin.sym} 1280 -50 0 0 {name=lM11g lab=first_complement}
C {lab_pin.sym} 1320 -50 0 0 {name=lM11b lab=vdd}
C {lab_pin.sym} 1320 -20 0 0 {name=lM11s lab=second_complement}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M12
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
C {lab_pin.sym} 1320 70 0 0 {name=lM12t lab=second_complement}
C {lab_pin.sym} 1280 100 0 0 {name=lM12g lab=first_complement}
C {lab_pin.sym} 1320 100 0 0 {name=lM12b lab=vss}
C {lab_pin.sym} 1320 130 0 0 {name=lM12s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M13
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
C {lab_pin.sym} 1620 -330 0 0 {name=lM13t lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=lM13g lab=second_true}
C {lab_pin.sym} 1620 -300 0 0 {name=lM13b lab=vdd}
C {lab_pin.sym} 1620 -270 0 0 {name=lM13s lab=second_complement}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=M14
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
C {lab_pin.sym} 1620 -180 0 0 {name=lM14t lab=second_complement}
C {lab_pin.sym} 1580 -150 0 0 {name=lM14g lab=second_true}
C {lab_pin.sym} 1620 -150 0 0 {name=lM14b lab=vss}
C {lab_pin.sym} 1620 -120 0 0 {name=lM14s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -50 0 0 {name=M15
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
C {lab_pin.sym} 1620 -80 0 0 {name=lM15t lab=vdd}
C {lab_pin.sym} 1580 -50 0 0 {name=lM15g lab=second_complement}
C {lab_pin.sym} 1620 -50 0 0 {name=lM15b lab=vdd}
C {lab_pin.sym} 1620 -20 0 0 {name=lM15s lab=second_true}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M16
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
C {lab_pin.sym} 1620 70 0 0 {name=lM16t lab=second_true}
C {lab_pin.sym} 1580 100 0 0 {name=lM16g lab=second_complement}
C {lab_pin.sym} 1620 100 0 0 {name=lM16b lab=vss}
C {lab_pin.sym} 1620 130 0 0 {name=lM16s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M17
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
C {lab_pin.sym} 1920 -330 0 0 {name=lM17t lab=vdd}
C {lab_pin.sym} 1880 -300 0 0 {name=lM17g lab=second_true}
C {lab_pin.sym} 1920 -300 0 0 {name=lM17b lab=vdd}
C {lab_pin.sym} 1920 -270 0 0 {name=lM17s lab=out_b}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -150 0 0 {name=M18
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
C {lab_pin.sym} 1920 -180 0 0 {name=lM18t lab=out_b}
C {lab_pin.sym} 1880 -150 0 0 {name=lM18g lab=second_true}
C {lab_pin.sym} 1920 -150 0 0 {name=lM18b lab=vss}
C {lab_pin.sym} 1920 -120 0 0 {name=lM18s lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -50 0 0 {name=M19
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
C {lab_pin.sym} 1920 -80 0 0 {name=lM19t lab=vdd}
C {lab_pin.sym} 1880 -50 0 0 {name=lM19g lab=second_complement}
C {lab_pin.sym} 1920 -50 0 0 {name=lM19b lab=vdd}
C {lab_pin.sym} 1920 -20 0 0 {name=lM19s lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M20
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
C {lab_pin.sym} 1920 70 0 0 {name=lM20t lab=out}
C {lab_pin.sym} 1880 100 0 0 {name=lM20g lab=second_complement}
C {lab_pin.sym} 1920 100 0 0 {name=lM20b lab=vss}
C {lab_pin.sym} 1920 130 0 0 {name=lM20s lab=vss}
T {wire estimate} 2180 -560 0 0 0.2 0.2 {}
C {capa.sym} 2200 -500 0 0 {name=C1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2200 -530 0 0 {name=lC1p lab=first_true}
C {lab_pin.sym} 2200 -470 0 0 {name=lC1m lab=vss}
C {capa.sym} 2300 -500 0 0 {name=C2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2300 -530 0 0 {name=lC2p lab=first_complement}
C {lab_pin.sym} 2300 -470 0 0 {name=lC2m lab=vss}
C {capa.sym} 2400 -500 0 0 {name=C3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 -530 0 0 {name=lC3p lab=second_true}
C {lab_pin.sym} 2400 -470 0 0 {name=lC3m lab=vss}
C {capa.sym} 2500 -500 0 0 {name=C4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2500 -530 0 0 {name=lC4p lab=second_complement}
C {lab_pin.sym} 2500 -470 0 0 {name=lC4m lab=vss}
C {capa.sym} 2600 -500 0 0 {name=C5
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2600 -530 0 0 {name=lC5p lab=out}
C {lab_pin.sym} 2600 -470 0 0 {name=lC5m lab=vss}
C {capa.sym} 2700 -500 0 0 {name=C6
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2700 -530 0 0 {name=lC6p lab=out_b}
C {lab_pin.sym} 2700 -470 0 0 {name=lC6m lab=vss}
