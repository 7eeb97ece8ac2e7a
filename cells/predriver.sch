v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {two-stage buffer, one node of the leg fan-out tree} -200 -460 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -380 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -340 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -300 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -260 0 0 {name=p4 lab=vss}

T {first stage, 11 fF on the input} 60 -400 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 80 -300 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l3 lab=middle}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l4 lab=vdd}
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
C {devices/lab_pin.sym} 80 -180 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l6 lab=middle}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l8 lab=vss}

T {second stage drives eight legs and their wire, about 130 fF} 360 -400 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 380 -300 0 0 {name=l9 lab=middle}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=Msecond_n
W=7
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
C {devices/lab_pin.sym} 380 -180 0 0 {name=l13 lab=middle}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l16 lab=vss}

T {wire estimate} 600 -300 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 -220 0 0 {name=Cwire_middle value=2f m=1}
C {devices/lab_pin.sym} 600 -250 0 1 {name=l17 lab=middle}
C {devices/lab_pin.sym} 600 -190 0 1 {name=l18 lab=vss}
