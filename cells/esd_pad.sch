v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pad and ESD, 200 fF in all at VDD/2} -200 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -120 0 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -120 -160 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -120 160 0 0 {name=p3 lab=vss}
T {diode to vdd, p+ in n-well} 60 -290 0 0 0.25 0.25 {}
T {24 x 1.5 um finger, about 20 fF at VDD/2} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 100 -30 0 0 {name=Dpad_vdd
model=diode_pd2nw_05v5
area=36
perim=51
spiceprefix=X
}
T {diode to vss, n+ in p-well} 520 -290 0 0 0.25 0.25 {}
T {20 x 1.2 um finger, about 25 fF at VDD/2} 520 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 560 30 0 0 {name=Dpad_vss
model=diode_pw2nd_05v5
area=24
perim=42.4
spiceprefix=X
}
T {pad plate to substrate, drawn as a kit MIM} 980 -290 0 0 0.25 0.25 {}
T {stands in for the top-metal pad and its landing, the rest of the 200 fF} 980 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 30 0 0 {name=Cpad_plate model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
N -120 0 100 0 {}
N 100 0 560 0 {}
N 560 0 1020 0 {}
N -120 -160 100 -160 {}
N 100 -160 100 -60 {}
N -120 160 560 160 {}
N 560 160 1020 160 {}
N 1020 160 1020 60 {}
N 560 160 560 60 {}
