v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter} 40 -740 0 0 0.2 0.2 {}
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
T {2, two mux clock inputs and wire, about 20 fF} 170 -570 0 0 0.15 0.15 {}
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
T {always-on pass gate} 440 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -560 0 0 {name=M3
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
T {1.7, a little under M1 so both copies have equal delay} 570 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -480 0 0 {name=M4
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
T {0.85, a little under M2} 570 -490 0 0 0.15 0.15 {}
T {wire estimates} 840 -740 0 0 0.2 0.2 {}
C {capa.sym} 920 -560 0 0 {name=C1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1040 -560 0 0 {name=C2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {ipin.sym} -70 -360 0 0 {name=p_in lab=in}
C {opin.sym} -70 -320 0 0 {name=p_out lab=out}
C {opin.sym} -70 -340 0 0 {name=p_out_b lab=out_b}
C {iopin.sym} -70 -640 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -70 -420 0 0 {name=p_vss lab=vss}
T {True and complement copies of one signal, each one stage from the input, for the 4:2 clock and the last-stage data.} -220 -1000 0 0 0.3 0.3 {}
N 120 -590 120 -640 {lab=vdd}
N 120 -530 120 -520 {lab=out_b}
N 120 -520 120 -510 {lab=out_b}
N 120 -530 150 -530 {lab=out_b}
N 80 -560 60 -560 {lab=in}
N 120 -450 120 -420 {lab=vss}
N 80 -480 50 -480 {lab=in}
N 520 -590 550 -590 {lab=in}
N 520 -530 520 -520 {lab=out}
N 520 -520 520 -510 {lab=out}
N 520 -530 560 -530 {lab=out}
N 480 -560 460 -560 {lab=vss}
N 520 -450 570 -450 {lab=in}
N 480 -480 460 -480 {lab=vdd}
N 920 -590 950 -590 {lab=out}
N 920 -530 920 -420 {lab=vss}
N 1040 -590 1070 -590 {lab=out_b}
N 1040 -530 1040 -420 {lab=vss}
N 60 -560 60 -360 {lab=in}
N 50 -480 50 -360 {lab=in}
N 550 -590 550 -360 {lab=in}
N 570 -450 570 -360 {lab=in}
N -70 -360 570 -360 {lab=in}
N 150 -530 150 -340 {lab=out_b}
N 1070 -590 1070 -340 {lab=out_b}
N -70 -340 1070 -340 {lab=out_b}
N 560 -530 560 -320 {lab=out}
N 950 -590 950 -320 {lab=out}
N -70 -320 950 -320 {lab=out}
N -70 -640 1130 -640 {lab=vdd}
N -70 -420 1130 -420 {lab=vss}
C {lab_pin.sym} 120 -520 0 1 {name=l1 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 120 -560 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -480 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -520 0 1 {name=l4 sig_type=std_logic lab=out}
C {lab_pin.sym} 460 -560 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -560 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -480 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -480 0 1 {name=l8 sig_type=std_logic lab=vss}
