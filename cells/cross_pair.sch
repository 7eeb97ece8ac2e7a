v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a to b} 40 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=M1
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
T {2.2, p/n of 2.2 evens rising and falling edges between ff cold at 1.89 V and ff hot at 1.71 V} 170 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -480 0 0 {name=M2
L=0.15
W=1.0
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
T {1.0, strong enough to pull the late output along} 170 -490 0 0 0.15 0.15 {}
T {b to a} 440 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -560 0 0 {name=M3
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
T {as M1} 570 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -480 0 0 {name=M4
L=0.15
W=1.0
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
T {as M2} 570 -490 0 0 0.15 0.15 {}
C {iopin.sym} -70 -360 0 0 {name=p_a lab=a}
C {iopin.sym} -70 -340 0 0 {name=p_b lab=b}
C {iopin.sym} -70 -640 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -70 -420 0 0 {name=p_vss lab=vss}
T {Cross-coupled inverters between the serializer outputs. They pull the q and q_b crossings together, since the last-stage muxes rise and fall at different times over the corners.} -220 -1000 0 0 0.3 0.3 {}
N 120 -590 120 -640 {lab=vdd}
N 120 -530 120 -520 {lab=b}
N 120 -520 120 -510 {lab=b}
N 120 -530 150 -530 {lab=b}
N 80 -560 60 -560 {lab=a}
N 120 -450 120 -420 {lab=vss}
N 80 -480 50 -480 {lab=a}
N 520 -590 520 -640 {lab=vdd}
N 520 -530 520 -520 {lab=a}
N 520 -520 520 -510 {lab=a}
N 520 -530 550 -530 {lab=a}
N 480 -560 460 -560 {lab=b}
N 520 -450 520 -420 {lab=vss}
N 480 -480 450 -480 {lab=b}
N 60 -560 60 -360 {lab=a}
N 50 -480 50 -360 {lab=a}
N 550 -530 550 -360 {lab=a}
N -70 -360 550 -360 {lab=a}
N 150 -530 150 -340 {lab=b}
N 460 -560 460 -340 {lab=b}
N 450 -480 450 -340 {lab=b}
N -70 -340 460 -340 {lab=b}
N -70 -640 610 -640 {lab=vdd}
N 120 -560 140 -560 {lab=vdd}
N 140 -560 140 -640 {lab=vdd}
N 120 -480 140 -480 {lab=vss}
N 140 -480 140 -420 {lab=vss}
N 520 -560 540 -560 {lab=vdd}
N 540 -560 540 -640 {lab=vdd}
N 520 -480 540 -480 {lab=vss}
N 540 -480 540 -420 {lab=vss}
N -70 -420 610 -420 {lab=vss}
