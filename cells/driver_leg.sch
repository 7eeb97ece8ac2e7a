v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {SST unit, about 2.4 kohm each way at typical} -300 -1060 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -900 0 0 {name=p1 lab=d_main}
C {devices/ipin.sym} -300 -860 0 0 {name=p2 lab=d_post}
C {devices/ipin.sym} -300 -820 0 0 {name=p3 lab=tap}
C {devices/ipin.sym} -300 -780 0 0 {name=p4 lab=up}
C {devices/ipin.sym} -300 -740 0 0 {name=p5 lab=down}
C {devices/iopin.sym} -300 -700 0 0 {name=p6 lab=pad}
C {devices/iopin.sym} -300 -660 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -620 0 0 {name=p8 lab=vss}

T {tap and down inverters, static, minimum} 60 -980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=Mtap_p
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 80 -900 0 0 {name=l1 lab=tap}
C {devices/lab_pin.sym} 120 -930 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -870 0 1 {name=l3 lab=tap_b}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -780 0 0 {name=Mtap_n
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 80 -780 0 0 {name=l5 lab=tap}
C {devices/lab_pin.sym} 120 -810 0 1 {name=l6 lab=tap_b}
C {devices/lab_pin.sym} 120 -750 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -780 0 1 {name=l8 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=Mdown_p
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 380 -900 0 0 {name=l9 lab=down}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l11 lab=down_b}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -780 0 0 {name=Mdown_n
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 380 -780 0 0 {name=l13 lab=down}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l14 lab=down_b}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l16 lab=vss}

T {post inverter, 2 / 4 um, leaves the post path about 20 ps behind the main one} 660 -980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -900 0 0 {name=Mpost_p
W=4.0
L=0.15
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
C {devices/lab_pin.sym} 680 -900 0 0 {name=l17 lab=d_post}
C {devices/lab_pin.sym} 720 -930 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 720 -870 0 1 {name=l19 lab=post_b}
C {devices/lab_pin.sym} 720 -900 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -780 0 0 {name=Mpost_n
W=2.0
L=0.15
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
C {devices/lab_pin.sym} 680 -780 0 0 {name=l21 lab=d_post}
C {devices/lab_pin.sym} 720 -810 0 1 {name=l22 lab=post_b}
C {devices/lab_pin.sym} 720 -750 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 -780 0 1 {name=l24 lab=vss}

T {tap mux, transmission gates} 60 -580 0 0 0.25 0.25 {}
T {1.0 / 1.5 um, about 1.5 kohm into the gate load} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=Mmain_pass_n
W=1.0
L=0.15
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
C {devices/lab_pin.sym} 80 -500 0 0 {name=l25 lab=tap_b}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l26 lab=d_main}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l27 lab=data}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=Mmain_pass_p
W=1.5
L=0.15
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
C {devices/lab_pin.sym} 380 -500 0 0 {name=l29 lab=tap}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l30 lab=d_main}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l31 lab=data}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=Mpost_pass_n
W=1.0
L=0.15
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
C {devices/lab_pin.sym} 680 -500 0 0 {name=l33 lab=tap}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l34 lab=post_b}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l35 lab=data}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=Mpost_pass_p
W=1.5
L=0.15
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
C {devices/lab_pin.sym} 980 -500 0 0 {name=l37 lab=tap_b}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l38 lab=post_b}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l39 lab=data}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l40 lab=vdd}

T {pull-up gate, NAND of data and up, data next to the output} 60 -280 0 0 0.25 0.25 {}
T {data pull-up 3 um turns the 12 um output off fast, 1.5 um stack turns it on} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=Mnand_data_p
W=3.0
L=0.15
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
C {devices/lab_pin.sym} 80 -200 0 0 {name=l41 lab=data}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l43 lab=gate_up}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Mnand_up_p
W=1.0
L=0.15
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
C {devices/lab_pin.sym} 380 -200 0 0 {name=l45 lab=up}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l47 lab=gate_up}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=Mnand_data_n
W=1.5
L=0.15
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
C {devices/lab_pin.sym} 80 -80 0 0 {name=l49 lab=data}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l50 lab=gate_up}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l51 lab=nand_mid}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=Mnand_up_n
W=1.5
L=0.15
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
C {devices/lab_pin.sym} 380 -80 0 0 {name=l53 lab=up}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l54 lab=nand_mid}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l56 lab=vss}

T {pull-down gate, NOR of data and down_b, data next to the output} 660 -280 0 0 0.25 0.25 {}
T {3 um series pair turns the pull-down on as fast as the pull-up} 660 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=Mnor_down_p
W=3.0
L=0.15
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
C {devices/lab_pin.sym} 680 -200 0 0 {name=l57 lab=down_b}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l59 lab=nor_mid}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=Mnor_data_p
W=3.0
L=0.15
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
C {devices/lab_pin.sym} 980 -200 0 0 {name=l61 lab=data}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l62 lab=nor_mid}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l63 lab=gate_down}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -80 0 0 {name=Mnor_data_n
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 680 -80 0 0 {name=l65 lab=data}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l66 lab=gate_down}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=Mnor_down_n
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 980 -80 0 0 {name=l69 lab=down_b}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l70 lab=gate_down}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l72 lab=vss}

T {output switches, about 12% of the unit at typical} 1360 -580 0 0 0.25 0.25 {}
T {poly carries the rest, so the unit moves little with pad voltage and temperature} 1360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=Mpull_up
W=12
L=0.15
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
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l73 lab=gate_up}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l75 lab=pull_up}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -400 0 0 {name=Rpull_up
L=8.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -430 0 1 {name=l77 lab=pull_up}
C {devices/lab_pin.sym} 1600 -370 0 1 {name=l78 lab=pad}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -200 0 0 {name=Rpull_down
L=8.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l80 lab=pad}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l81 lab=pull_down}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -80 0 0 {name=Mpull_down
W=3.5
L=0.15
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
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l83 lab=gate_down}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l84 lab=pull_down}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l86 lab=vss}
T {1.41 x 8 um poly, about 2.1 kohm with its heads, same cut both ways so up and down match} 1660 -320 0 0 0.2 0.2 {}

T {wire estimates} 1300 -900 0 0 0.25 0.25 {}
C {devices/capa.sym} 1300 -800 0 0 {name=Cwire_data value=2f m=1}
C {devices/lab_pin.sym} 1300 -830 0 1 {name=l87 lab=data}
C {devices/lab_pin.sym} 1300 -770 0 1 {name=l88 lab=vss}
C {devices/capa.sym} 1500 -800 0 0 {name=Cwire_gate_up value=2f m=1}
C {devices/lab_pin.sym} 1500 -830 0 1 {name=l89 lab=gate_up}
C {devices/lab_pin.sym} 1500 -770 0 1 {name=l90 lab=vss}
C {devices/capa.sym} 1700 -800 0 0 {name=Cwire_gate_down value=1f m=1}
C {devices/lab_pin.sym} 1700 -830 0 1 {name=l91 lab=gate_down}
C {devices/lab_pin.sym} 1700 -770 0 1 {name=l92 lab=vss}
