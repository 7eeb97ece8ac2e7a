v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {two-stage buffer, one node of the leg fan-out tree} -200 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -240 0 0 {name=p1 lab=in}
C {devices/opin.sym} 600 -240 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -400 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -80 0 1 {name=p4 lab=vss}
T {first stage, 11 fF on the input} 20 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=Mfirst_p
W=4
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
T {4 um, twice the nfet for even edges} 170 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=Mfirst_n
W=2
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
T {2 um, with the pfet the 11 fF input} 170 -200 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 260 -240 0 0 {name=l1 sig_type=std_logic lab=middle}
C {devices/capa.sym} 220 -180 0 0 {name=Cwire_middle value=2f m=1}
T {wire estimate} 240 -150 0 0 0.15 0.15 {}
T {second stage drives eight legs and their wire, about 130 fF} 320 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=Msecond_p
W=14
L=0.15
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
T {14 um in four fingers, about twice the nfet} 470 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=Msecond_n
W=7.2
L=0.15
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
T {7.2 um in two fingers. At 7.0 plain ngspice bins it on the} 470 -150 0 0 0.15 0.15 {}
T {total width, at the edge of a bin whose Pclm is negative at ff} 470 -132 0 0 0.15 0.15 {}
N -200 -400 120 -400 {lab=vdd}
N 120 -400 160 -400 {lab=vdd}
N 160 -400 420 -400 {lab=vdd}
N 420 -400 460 -400 {lab=vdd}
N -200 -80 120 -80 {lab=vss}
N 120 -80 160 -80 {lab=vss}
N 160 -80 220 -80 {lab=vss}
N 220 -80 420 -80 {lab=vss}
N 420 -80 460 -80 {lab=vss}
N -200 -240 40 -240 {lab=in}
N 40 -300 40 -240 {lab=in}
N 40 -240 40 -180 {lab=in}
N 40 -300 80 -300 {lab=in}
N 40 -180 80 -180 {lab=in}
N 120 -400 120 -330 {lab=vdd}
N 120 -300 160 -300 {lab=vdd}
N 160 -400 160 -300 {lab=vdd}
N 120 -270 120 -240 {lab=middle}
N 120 -240 120 -210 {lab=middle}
N 120 -150 120 -80 {lab=vss}
N 120 -180 160 -180 {lab=vss}
N 160 -180 160 -80 {lab=vss}
N 120 -240 220 -240 {lab=middle}
N 220 -240 260 -240 {lab=middle}
N 260 -240 300 -240 {lab=middle}
N 220 -240 220 -210 {lab=middle}
N 220 -150 220 -80 {lab=vss}
N 300 -300 300 -240 {lab=middle}
N 300 -240 300 -180 {lab=middle}
N 300 -300 380 -300 {lab=middle}
N 300 -180 380 -180 {lab=middle}
N 420 -400 420 -330 {lab=vdd}
N 420 -300 460 -300 {lab=vdd}
N 460 -400 460 -300 {lab=vdd}
N 420 -270 420 -240 {lab=out}
N 420 -240 420 -210 {lab=out}
N 420 -240 600 -240 {lab=out}
N 420 -150 420 -80 {lab=vss}
N 420 -180 460 -180 {lab=vss}
N 460 -180 460 -80 {lab=vss}
