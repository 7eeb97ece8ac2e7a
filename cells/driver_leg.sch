v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 290 -300 0 0 {name=p1 lab=d_main}
C {devices/ipin.sym} 490 -300 0 0 {name=p2 lab=d_post}
C {devices/ipin.sym} 0 -220 0 0 {name=p3 lab=tap}
C {devices/ipin.sym} 840 -640 0 0 {name=p4 lab=up}
C {devices/ipin.sym} 1040 -120 0 0 {name=p5 lab=down}
C {devices/iopin.sym} 1880 -200 0 0 {name=p6 lab=pad}
C {devices/iopin.sym} 20 -700 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 20 300 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -450 0 0 {name=Mtap_p
W=2.5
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
N 120 -450 140 -450 {lab=vdd}
C {devices/lab_pin.sym} 140 -450 0 1 {name=lx1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Mtap_n
W=1.25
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
N 120 0 140 0 {lab=vss}
C {devices/lab_pin.sym} 140 0 0 1 {name=lx2 lab=vss}
N 120 -480 120 -700 {lab=vdd}
N 120 30 120 300 {lab=vss}
N 120 -420 120 -220 {lab=tap_b}
N 120 -220 120 -30 {lab=tap_b}
N 80 -450 60 -450 {lab=tap}
N 60 -450 60 -220 {lab=tap}
N 60 -220 60 0 {lab=tap}
N 60 0 80 0 {lab=tap}
N 0 -220 60 -220 {lab=tap}
N 120 -220 160 -220 {lab=tap_b}
N 160 -220 200 -220 {lab=tap_b}
C {devices/lab_pin.sym} 160 -220 0 1 {name=lx3 lab=tap_b}
C {sky130_fd_pr/pfet_01v8.sym} 220 -450 0 0 {name=Mtap_buf_p
W=2.5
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
N 240 -450 260 -450 {lab=vdd}
C {devices/lab_pin.sym} 260 -450 0 1 {name=lx4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=Mtap_buf_n
W=1.25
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
N 240 0 260 0 {lab=vss}
C {devices/lab_pin.sym} 260 0 0 1 {name=lx5 lab=vss}
N 240 -480 240 -700 {lab=vdd}
N 240 30 240 300 {lab=vss}
N 220 -450 200 -450 {lab=tap_b}
N 200 -450 200 -220 {lab=tap_b}
N 200 -220 200 0 {lab=tap_b}
N 200 0 220 0 {lab=tap_b}
N 240 -420 240 -220 {lab=tap_buf}
N 240 -220 240 -30 {lab=tap_buf}
N 240 -220 270 -220 {lab=tap_buf}
C {devices/lab_pin.sym} 270 -220 0 1 {name=lx6 lab=tap_buf}
C {sky130_fd_pr/pfet_01v8.sym} 380 -560 0 0 {name=Mmain_data_p
W=4.5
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
N 400 -560 420 -560 {lab=vdd}
C {devices/lab_pin.sym} 420 -560 0 1 {name=lx7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 -450 0 0 {name=Mmain_enable_p
W=4.5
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
N 400 -450 420 -450 {lab=vdd}
C {devices/lab_pin.sym} 420 -450 0 1 {name=lx8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=Mmain_enable_n
W=3.3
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
N 400 0 420 0 {lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=lx9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 110 0 0 {name=Mmain_data_n
W=3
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
N 400 110 420 110 {lab=vss}
C {devices/lab_pin.sym} 420 110 0 1 {name=lx10 lab=vss}
N 400 -590 400 -700 {lab=vdd}
N 400 -530 400 -505 {lab=main_high}
N 400 -505 400 -480 {lab=main_high}
C {devices/lab_pin.sym} 400 -505 0 1 {name=lx11 lab=main_high}
N 400 -420 400 -220 {lab=data_b}
N 400 -220 400 -30 {lab=data_b}
N 400 30 400 55 {lab=main_low}
N 400 55 400 80 {lab=main_low}
C {devices/lab_pin.sym} 400 55 0 1 {name=lx12 lab=main_low}
N 400 140 400 300 {lab=vss}
N 360 -560 320 -560 {lab=d_main}
N 320 -560 320 -300 {lab=d_main}
N 320 -300 320 110 {lab=d_main}
N 320 110 360 110 {lab=d_main}
N 360 -450 340 -450 {lab=tap_buf}
C {devices/lab_pin.sym} 340 -450 0 0 {name=lx13 lab=tap_buf}
N 360 0 340 0 {lab=tap_b}
C {devices/lab_pin.sym} 340 0 0 0 {name=lx14 lab=tap_b}
C {sky130_fd_pr/pfet_01v8.sym} 580 -560 0 0 {name=Mpost_data_p
W=4.5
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
N 600 -560 620 -560 {lab=vdd}
C {devices/lab_pin.sym} 620 -560 0 1 {name=lx15 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 580 -450 0 0 {name=Mpost_enable_p
W=4.5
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
N 600 -450 620 -450 {lab=vdd}
C {devices/lab_pin.sym} 620 -450 0 1 {name=lx16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=Mpost_enable_n
W=3.3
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
N 600 0 620 0 {lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=lx17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 110 0 0 {name=Mpost_data_n
W=3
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
N 600 110 620 110 {lab=vss}
C {devices/lab_pin.sym} 620 110 0 1 {name=lx18 lab=vss}
N 600 -590 600 -700 {lab=vdd}
N 600 -530 600 -505 {lab=post_high}
N 600 -505 600 -480 {lab=post_high}
C {devices/lab_pin.sym} 600 -505 0 1 {name=lx19 lab=post_high}
N 600 -420 600 -220 {lab=data_b}
N 600 -220 600 -30 {lab=data_b}
N 600 30 600 55 {lab=post_low}
N 600 55 600 80 {lab=post_low}
C {devices/lab_pin.sym} 600 55 0 1 {name=lx20 lab=post_low}
N 600 140 600 300 {lab=vss}
N 560 -560 520 -560 {lab=d_post}
N 520 -560 520 -300 {lab=d_post}
N 520 -300 520 110 {lab=d_post}
N 520 110 560 110 {lab=d_post}
N 560 -450 540 -450 {lab=tap_b}
C {devices/lab_pin.sym} 540 -450 0 0 {name=lx21 lab=tap_b}
N 560 0 540 0 {lab=tap_buf}
C {devices/lab_pin.sym} 540 0 0 0 {name=lx22 lab=tap_buf}
N 290 -300 320 -300 {lab=d_main}
N 490 -300 520 -300 {lab=d_post}
N 400 -220 600 -220 {lab=data_b}
N 600 -220 660 -220 {lab=data_b}
N 660 -220 700 -220 {lab=data_b}
C {devices/capa.sym} 660 -160 0 0 {name=Cwire_data_b value=1f m=1}
N 660 -220 660 -190 {lab=data_b}
N 660 -130 660 -110 {lab=vss}
C {devices/lab_pin.sym} 660 -110 0 1 {name=lx23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 -450 0 0 {name=Mdata_p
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
N 760 -450 780 -450 {lab=vdd}
C {devices/lab_pin.sym} 780 -450 0 1 {name=lx24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=Mdata_n
W=1.22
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
N 760 0 780 0 {lab=vss}
C {devices/lab_pin.sym} 780 0 0 1 {name=lx25 lab=vss}
N 760 -480 760 -700 {lab=vdd}
N 760 30 760 300 {lab=vss}
N 720 -450 700 -450 {lab=data_b}
N 700 -450 700 -220 {lab=data_b}
N 700 -220 700 0 {lab=data_b}
N 700 0 720 0 {lab=data_b}
N 760 -420 760 -220 {lab=data}
N 760 -220 760 -30 {lab=data}
N 760 -220 800 -220 {lab=data}
N 800 -220 800 -160 {lab=data}
N 800 -160 860 -160 {lab=data}
N 800 -160 800 200 {lab=data}
N 800 200 1000 200 {lab=data}
C {devices/lab_pin.sym} 800 -160 0 1 {name=lx26 lab=data}
C {devices/lab_pin.sym} 400 -220 0 1 {name=lx_data_b lab=data_b}
N 20 -700 120 -700 {lab=vdd}
N 120 -700 240 -700 {lab=vdd}
N 240 -700 400 -700 {lab=vdd}
N 400 -700 600 -700 {lab=vdd}
N 600 -700 760 -700 {lab=vdd}
N 760 -700 920 -700 {lab=vdd}
N 920 -700 1060 -700 {lab=vdd}
N 1060 -700 1160 -700 {lab=vdd}
N 1160 -700 1190 -700 {lab=vdd}
N 1190 -700 1320 -700 {lab=vdd}
N 1320 -700 1720 -700 {lab=vdd}
N 1720 -700 1760 -700 {lab=vdd}
N 20 300 120 300 {lab=vss}
N 120 300 240 300 {lab=vss}
N 240 300 400 300 {lab=vss}
N 400 300 600 300 {lab=vss}
N 600 300 760 300 {lab=vss}
N 760 300 920 300 {lab=vss}
N 920 300 1000 300 {lab=vss}
N 1000 300 1160 300 {lab=vss}
N 1160 300 1190 300 {lab=vss}
N 1190 300 1320 300 {lab=vss}
N 1320 300 1460 300 {lab=vss}
N 1460 300 1560 300 {lab=vss}
N 1560 300 1600 300 {lab=vss}
N 1600 300 1720 300 {lab=vss}
N 1720 300 1760 300 {lab=vss}
T {SST unit, about 2.45 kohm each way at typical} 0 -860 0 0 0.4 0.4 {}
T {two 2.5 / 1.25 um inverters, so the enables} 0 330 0 0 0.2 0.2 {}
T {of both streams are held alike against the} 0 350 0 0 0.2 0.2 {}
T {kick of data_b through their gates, and a tap change} 0 370 0 0 0.2 0.2 {}
T {settles at the pad within about 450 ps at ss} 0 390 0 0 0.2 0.2 {}
T {tap select, one tristate inverter per stream} 280 -800 0 0 0.25 0.25 {}
T {4.5 / 3 um on the data: each branch sees the same gates} 280 -780 0 0 0.2 0.2 {}
T {whichever tap a leg takes, so its load is fixed} 280 -760 0 0 0.2 0.2 {}
T {enables next to data_b, so the idle stream's inner node} 320 410 0 0 0.2 0.2 {}
T {never shares charge with data_b; 4.5 / 3.3 um, static,} 320 430 0 0 0.2 0.2 {}
T {the n enable a little wider to keep the stack near the p side} 320 450 0 0 0.2 0.2 {}
T {restore inverter, 1.5 / 1.22 um, small on purpose:} 700 330 0 0 0.2 0.2 {}
T {its slow edges balance the stacked n stages before} 700 350 0 0 0.2 0.2 {}
T {and after it, so rise and fall match from ss to ff} 700 370 0 0 0.2 0.2 {}
N 1160 -480 1160 -700 {lab=vdd}
N 1160 30 1160 300 {lab=vss}
N 1160 -420 1160 -220 {lab=down_b}
N 1160 -220 1160 -30 {lab=down_b}
N 1120 -450 1100 -450 {lab=down}
N 1100 -450 1100 -220 {lab=down}
N 1100 0 1120 0 {lab=down}
N 1160 -450 1190 -450 {lab=vdd}
N 1190 -450 1190 -700 {lab=vdd}
N 1160 0 1190 0 {lab=vss}
N 1190 0 1190 300 {lab=vss}
N 1040 -120 1100 -120 {lab=down}
N 1160 -220 1220 -220 {lab=down_b}
N 920 -480 920 -700 {lab=vdd}
N 1060 -480 1060 -700 {lab=vdd}
N 920 -420 920 -340 {lab=gate_up}
N 920 -340 1060 -340 {lab=gate_up}
N 1060 -340 1060 -420 {lab=gate_up}
N 920 -340 920 -230 {lab=gate_up}
N 920 30 920 300 {lab=vss}
N 860 -160 860 -200 {lab=data}
N 860 -200 880 -200 {lab=data}
N 860 -200 860 -450 {lab=data}
N 860 -450 880 -450 {lab=data}
N 840 -640 850 -640 {lab=up}
N 850 -640 1000 -640 {lab=up}
N 1000 -640 1000 -450 {lab=up}
N 1000 -450 1020 -450 {lab=up}
N 850 -640 850 0 {lab=up}
N 850 0 880 0 {lab=up}
N 920 -450 940 -450 {lab=vdd}
N 1060 -450 1080 -450 {lab=vdd}
N 920 -200 940 -200 {lab=vss}
N 920 0 940 0 {lab=vss}
N 1320 -480 1320 -700 {lab=vdd}
N 1320 -220 1320 -80 {lab=gate_down}
N 1320 -80 1460 -80 {lab=gate_down}
N 1460 -80 1460 -30 {lab=gate_down}
N 1320 -80 1320 -30 {lab=gate_down}
N 1320 30 1320 300 {lab=vss}
N 1460 30 1460 300 {lab=vss}
N 1000 200 1250 200 {lab=data}
N 1250 200 1250 0 {lab=data}
N 1250 0 1280 0 {lab=data}
N 1250 0 1250 -250 {lab=data}
N 1250 -250 1280 -250 {lab=data}
N 1260 -520 1260 -450 {lab=down_b}
N 1260 -450 1280 -450 {lab=down_b}
N 1400 -520 1400 0 {lab=down_b}
N 1400 0 1420 0 {lab=down_b}
N 1320 -450 1340 -450 {lab=vdd}
N 1320 -250 1340 -250 {lab=vdd}
N 1320 0 1340 0 {lab=vss}
N 1460 0 1480 0 {lab=vss}
N 1720 -480 1720 -700 {lab=vdd}
N 1720 -310 1720 -200 {lab=pad}
N 1720 -200 1720 -130 {lab=pad}
N 1720 30 1720 300 {lab=vss}
N 1060 -340 1560 -340 {lab=gate_up}
N 1560 -340 1660 -340 {lab=gate_up}
N 1660 -340 1660 -450 {lab=gate_up}
N 1660 -450 1680 -450 {lab=gate_up}
N 1460 -80 1600 -80 {lab=gate_down}
N 1600 -80 1640 -80 {lab=gate_down}
N 1640 -80 1640 0 {lab=gate_down}
N 1640 0 1680 0 {lab=gate_down}
N 1720 -200 1880 -200 {lab=pad}
N 1720 -450 1740 -450 {lab=vdd}
N 1720 0 1740 0 {lab=vss}
N 1700 -340 1690 -340 {lab=vss}
N 1700 -100 1690 -100 {lab=vss}
N 1000 260 1000 300 {lab=vss}
N 1560 -280 1560 300 {lab=vss}
N 1600 -20 1600 300 {lab=vss}
N 1100 -220 1100 -120 {lab=down}
N 1100 -120 1100 0 {lab=down}
N 1220 -220 1220 -400 {lab=down_b}
N 1220 -400 1220 -520 {lab=down_b}
N 1220 -520 1260 -520 {lab=down_b}
N 1260 -520 1400 -520 {lab=down_b}
N 920 -170 920 -100 {lab=nand_mid}
N 920 -100 920 -30 {lab=nand_mid}
N 1320 -420 1320 -350 {lab=nor_mid}
N 1320 -350 1320 -280 {lab=nor_mid}
N 1720 -420 1720 -395 {lab=pull_up}
N 1720 -395 1720 -370 {lab=pull_up}
N 1720 -70 1720 -50 {lab=pull_down}
N 1720 -50 1720 -30 {lab=pull_down}
C {devices/lab_pin.sym} 1760 -700 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 1760 300 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -450 0 0 {name=Mdown_p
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
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=Mdown_n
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
T {0.42 um, static enable} 1100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -450 0 0 {name=Mnand_data_p
W=5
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
C {sky130_fd_pr/pfet_01v8.sym} 1040 -450 0 0 {name=Mnand_up_p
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=Mnand_data_n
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
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mnand_up_n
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
C {devices/lab_pin.sym} 940 -450 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 1080 -450 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 940 0 0 1 {name=l10 lab=vss}
T {pull-up gate, NAND, data next to the output} 840 -800 0 0 0.25 0.25 {}
T {5 um data pull-up turns the 12 um output off as fast} 840 -780 0 0 0.2 0.2 {}
T {as the NOR turns the pull-down on; 3.5 um pair turns it on} 840 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -450 0 0 {name=Mnor_down_p
W=5.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=Mnor_data_p
W=5.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mnor_data_n
W=1.8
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
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Mnor_down_n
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
C {devices/lab_pin.sym} 1340 -450 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1340 -250 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l14 lab=vss}
T {pull-down gate, NOR, data next to the output} 1240 -800 0 0 0.25 0.25 {}
T {5.5 um series pair turns the pull-down on} 1240 -780 0 0 0.2 0.2 {}
T {as fast as the NAND's pair turns the pull-up on;} 1240 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -450 0 0 {name=Mpull_up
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
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 -340 0 0 {name=Rpull_up
L=8.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 -100 0 0 {name=Rpull_down
L=8.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=Mpull_down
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
C {devices/lab_pin.sym} 1740 -450 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1690 -340 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1690 -100 0 0 {name=l18 lab=vss}
T {12 um, nf 2: about 12% of the unit at typical} 1760 -470 0 0 0.2 0.2 {}
T {3.5 um: matches the pull-up's share} 1760 20 0 0 0.2 0.2 {}
T {1.41 x 8.15 um poly, about 2.15 kohm with its heads,} 1760 -360 0 0 0.2 0.2 {}
T {at least 80% of the unit, so the unit moves} 1760 -340 0 0 0.2 0.2 {}
T {little with pad voltage and temperature} 1760 -320 0 0 0.2 0.2 {}
T {same cut both ways so up and down match} 1760 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 230 0 0 {name=Cwire_data value=2f m=1}
C {devices/capa.sym} 1560 -310 0 0 {name=Cwire_gate_up value=2f m=1}
C {devices/capa.sym} 1600 -50 0 0 {name=Cwire_gate_down value=1f m=1}
T {wire estimates} 1020 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l20 lab=down_b}
C {devices/lab_pin.sym} 1560 -340 0 1 {name=l23 lab=gate_up}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l24 lab=nand_mid}
C {devices/lab_pin.sym} 1600 -80 0 1 {name=l25 lab=gate_down}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l26 lab=nor_mid}
C {devices/lab_pin.sym} 1720 -395 0 1 {name=l27 lab=pull_up}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l28 lab=pull_down}
T {1.8 um turns it off as fast as the NAND's 5 um p; 0.5 um enable is static} 1240 -740 0 0 0.2 0.2 {}
