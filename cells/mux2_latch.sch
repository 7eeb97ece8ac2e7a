v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Half-rate 2:1 mux. d1 is caught at the rising edge of clk and shown while clk is high, d0 is shown while clk is low.} -220 -640 0 0 0.3 0.3 {}
T {latch input, 0.42/0.84, light load on hold_b} 20 -480 0 0 0.2 0.2 {}
T {hold inverter, 0.42/0.84} 330 -380 0 0 0.2 0.2 {}
T {keeper, minimum, clocked so it never fights the input} 620 -480 0 0 0.2 0.2 {}
T {early leg, 0.84/2.2. The p stack is 2.6 times the n stack so that, through the output buffer, a 1 and a 0 on q are equally wide (within a few ps at typical).} 920 -480 0 0 0.2 0.2 {}
T {late leg, same as the early leg so both halves have equal edges} 1220 -480 0 0 0.2 0.2 {}
T {In both legs the data device sits next to select and the clock device at the rail. The other order lets the idle stack node share charge with select, which moved the edges by 10 ps with the bit sent two bits earlier.} 920 -700 0 0 0.2 0.2 {}
T {q driver, 1.5/3.6, sized for a clock_buffer input (about 15 fF) at 2 Gb/s} 1520 -380 0 0 0.2 0.2 {}
C {ipin.sym} -200 -560 0 0 {name=p1 lab=d0}
C {ipin.sym} -200 -530 0 0 {name=p2 lab=d1}
C {ipin.sym} -200 -500 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -470 0 0 {name=p4 lab=clk_b}
C {opin.sym} -100 -560 0 0 {name=p5 lab=q}
C {iopin.sym} -100 -530 0 0 {name=p6 lab=vdd}
C {iopin.sym} -100 -500 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M1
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
C {lab_pin.sym} 120 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l2 lab=d1}
C {lab_pin.sym} 120 -400 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -370 0 0 {name=l4 lab=latch_p}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M2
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
C {lab_pin.sym} 120 -330 0 0 {name=l5 lab=latch_p}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 120 -300 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 120 -270 0 0 {name=l8 lab=hold_b}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M3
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
C {lab_pin.sym} 120 -180 0 0 {name=l9 lab=hold_b}
C {lab_pin.sym} 80 -150 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 120 -150 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 -120 0 0 {name=l12 lab=latch_n}
C {sky130_fd_pr/nfet_01v8.sym} 100 -50 0 0 {name=M4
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
C {lab_pin.sym} 120 -80 0 0 {name=l13 lab=latch_n}
C {lab_pin.sym} 80 -50 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 120 -50 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 -20 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M5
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
C {lab_pin.sym} 420 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=hold_b}
C {lab_pin.sym} 420 -300 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l20 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M6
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
C {lab_pin.sym} 420 -180 0 0 {name=l21 lab=hold}
C {lab_pin.sym} 380 -150 0 0 {name=l22 lab=hold_b}
C {lab_pin.sym} 420 -150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 -120 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M7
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
C {lab_pin.sym} 720 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 720 -400 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 720 -370 0 0 {name=l28 lab=keep_p}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M8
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
C {lab_pin.sym} 720 -330 0 0 {name=l29 lab=keep_p}
C {lab_pin.sym} 680 -300 0 0 {name=l30 lab=clk_b}
C {lab_pin.sym} 720 -300 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 720 -270 0 0 {name=l32 lab=hold_b}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=M9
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
C {lab_pin.sym} 720 -180 0 0 {name=l33 lab=hold_b}
C {lab_pin.sym} 680 -150 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 720 -150 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 720 -120 0 0 {name=l36 lab=keep_n}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 0 {name=M10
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
C {lab_pin.sym} 720 -80 0 0 {name=l37 lab=keep_n}
C {lab_pin.sym} 680 -50 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 720 -50 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 720 -20 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M11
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
C {lab_pin.sym} 1020 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1020 -400 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 -370 0 0 {name=l44 lab=early_p}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M12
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
C {lab_pin.sym} 1020 -330 0 0 {name=l45 lab=early_p}
C {lab_pin.sym} 980 -300 0 0 {name=l46 lab=d0}
C {lab_pin.sym} 1020 -300 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l48 lab=select}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=M13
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
C {lab_pin.sym} 1020 -180 0 0 {name=l49 lab=select}
C {lab_pin.sym} 980 -150 0 0 {name=l50 lab=d0}
C {lab_pin.sym} 1020 -150 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 -120 0 0 {name=l52 lab=early_n}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=M14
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
C {lab_pin.sym} 1020 -80 0 0 {name=l53 lab=early_n}
C {lab_pin.sym} 980 -50 0 0 {name=l54 lab=clk_b}
C {lab_pin.sym} 1020 -50 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 -20 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M15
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
C {lab_pin.sym} 1320 -430 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1280 -400 0 0 {name=l58 lab=clk_b}
C {lab_pin.sym} 1320 -400 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1320 -370 0 0 {name=l60 lab=late_p}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M16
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
C {lab_pin.sym} 1320 -330 0 0 {name=l61 lab=late_p}
C {lab_pin.sym} 1280 -300 0 0 {name=l62 lab=hold}
C {lab_pin.sym} 1320 -300 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1320 -270 0 0 {name=l64 lab=select}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=M17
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
C {lab_pin.sym} 1320 -180 0 0 {name=l65 lab=select}
C {lab_pin.sym} 1280 -150 0 0 {name=l66 lab=hold}
C {lab_pin.sym} 1320 -150 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 -120 0 0 {name=l68 lab=late_n}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -50 0 0 {name=M18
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
C {lab_pin.sym} 1320 -80 0 0 {name=l69 lab=late_n}
C {lab_pin.sym} 1280 -50 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 1320 -50 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1320 -20 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M19
L=0.15
W=3.6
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
C {lab_pin.sym} 1620 -330 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l74 lab=select}
C {lab_pin.sym} 1620 -300 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1620 -270 0 0 {name=l76 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=M20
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
C {lab_pin.sym} 1620 -180 0 0 {name=l77 lab=q}
C {lab_pin.sym} 1580 -150 0 0 {name=l78 lab=select}
C {lab_pin.sym} 1620 -150 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 -120 0 0 {name=l80 lab=vss}
T {wire estimate} 1830 -360 0 0 0.2 0.2 {}
C {capa.sym} 1850 -300 0 0 {name=C1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1850 -330 0 0 {name=l81 lab=select}
C {lab_pin.sym} 1850 -270 0 0 {name=l82 lab=vss}
C {capa.sym} 1950 -300 0 0 {name=C2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1950 -330 0 0 {name=l83 lab=hold}
C {lab_pin.sym} 1950 -270 0 0 {name=l84 lab=vss}
C {capa.sym} 2050 -300 0 0 {name=C3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2050 -330 0 0 {name=l85 lab=q}
C {lab_pin.sym} 2050 -270 0 0 {name=l86 lab=vss}
