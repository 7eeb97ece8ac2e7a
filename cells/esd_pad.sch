v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pad and ESD, 200 fF in all at VDD/2} -200 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -460 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -200 -420 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -200 -380 0 0 {name=p3 lab=vss}

T {diode to vdd, p+ in n-well} 40 -480 0 0 0.25 0.25 {}
T {24 x 1.5 um finger, about 20 fF at VDD/2} 40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 100 -400 0 0 {name=Dpad_vdd
model=diode_pd2nw_05v5
area=36
perim=51
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 -370 0 1 {name=l2 lab=pad}

T {diode to vss, n+ in p-well} 340 -480 0 0 0.25 0.25 {}
T {20 x 1.2 um finger, about 25 fF at VDD/2} 340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 400 -400 0 0 {name=Dpad_vss
model=diode_pw2nd_05v5
area=24
perim=42.4
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l3 lab=pad}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l4 lab=vss}

T {pad plate to substrate, drawn as a kit MIM} 640 -480 0 0 0.25 0.25 {}
T {stands in for the top-metal pad and its landing, the rest of the 200 fF} 640 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -400 0 0 {name=Cpad_plate model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -430 0 1 {name=l5 lab=pad}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l6 lab=vss}
