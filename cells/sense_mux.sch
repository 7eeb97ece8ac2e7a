v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pad_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=pad_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=mid}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sel[1]}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sel[0]}
C {opin.sym} -400 240 0 0 {name=p6 lab=out}
C {iopin.sym} -400 320 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p8 lab=vss}
T {select decode} 0 -320 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 -200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -200 0 0 {name=l9 lab=sel[0]}
C {lab_pin.sym} 40 -200 0 0 {name=l10 lab=sel0_b}
T {Minimum size, static select} -60 -150 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 250 -200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 190 -220 0 0 {name=l11 lab=sel[1]}
C {lab_pin.sym} 190 -180 0 0 {name=l12 lab=sel[0]}
C {lab_pin.sym} 310 -200 0 0 {name=l13 lab=on_p}
C {sky130_stdcells/inv_1.sym} 500 -200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 -200 0 0 {name=l14 lab=on_p}
C {lab_pin.sym} 540 -200 0 0 {name=l15 lab=on_p_b}
C {sky130_stdcells/nor2_1.sym} 250 -50 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 190 -70 0 0 {name=l16 lab=sel[1]}
C {lab_pin.sym} 190 -30 0 0 {name=l17 lab=sel0_b}
C {lab_pin.sym} 310 -50 0 0 {name=l18 lab=on_n}
C {sky130_stdcells/inv_1.sym} 500 -50 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 -50 0 0 {name=l19 lab=on_n}
C {lab_pin.sym} 540 -50 0 0 {name=l20 lab=on_n_b}
C {sky130_stdcells/inv_1.sym} 250 100 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 100 0 0 {name=l21 lab=sel[1]}
C {lab_pin.sym} 290 100 0 0 {name=l22 lab=on_m_b}
T {Codes 2 and 3 both select mid.} 190 150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 100 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 100 0 0 {name=l23 lab=on_m_b}
C {lab_pin.sym} 540 100 0 0 {name=l24 lab=on_m}
T {pad switches} 900 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M1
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
C {lab_pin.sym} 920 -230 0 0 {name=l25 lab=pad_p}
C {lab_pin.sym} 880 -200 0 0 {name=l26 lab=on_p}
C {lab_pin.sym} 920 -170 0 0 {name=l27 lab=out}
C {lab_pin.sym} 920 -200 0 0 {name=l28 lab=vss}
T {2 um, about 5 fF on the pad with M2 and the wire when off} 860 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -200 0 0 {name=M2
L=0.15
W=4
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
C {lab_pin.sym} 1170 -170 0 0 {name=l29 lab=pad_p}
C {lab_pin.sym} 1130 -200 0 0 {name=l30 lab=on_p_b}
C {lab_pin.sym} 1170 -230 0 0 {name=l31 lab=out}
C {lab_pin.sym} 1170 -200 0 0 {name=l32 lab=vdd}
T {PMOS twice the NMOS because the pad swings up to 1.35 V, where the NMOS is nearly off.} 1110 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M3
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
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=pad_n}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=on_n}
C {lab_pin.sym} 920 30 0 0 {name=l35 lab=out}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vss}
T {as M1} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 0 0 0 {name=M4
L=0.15
W=4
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
C {lab_pin.sym} 1170 30 0 0 {name=l37 lab=pad_n}
C {lab_pin.sym} 1130 0 0 0 {name=l38 lab=on_n_b}
C {lab_pin.sym} 1170 -30 0 0 {name=l39 lab=out}
C {lab_pin.sym} 1170 0 0 0 {name=l40 lab=vdd}
T {as M2} 1110 45 0 0 0.2 0.2 {}
T {trim switch} 900 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M5
L=0.15
W=4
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
C {lab_pin.sym} 920 170 0 0 {name=l41 lab=mid}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=on_m}
C {lab_pin.sym} 920 230 0 0 {name=l43 lab=out}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=vss}
T {Large, so that during the trim both signal inputs of the sampler sit on mid and their kickback cancels. With a 1 um switch the trimmed offset missed the scanning one by more than 20 mV.} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 200 0 0 {name=M6
L=0.15
W=8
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
C {lab_pin.sym} 1170 230 0 0 {name=l45 lab=mid}
C {lab_pin.sym} 1130 200 0 0 {name=l46 lab=on_m_b}
C {lab_pin.sym} 1170 170 0 0 {name=l47 lab=out}
C {lab_pin.sym} 1170 200 0 0 {name=l48 lab=vdd}
T {as M5} 1110 245 0 0 0.2 0.2 {}
C {capa.sym} 1500 -200 0 0 {name=C1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1500 -230 0 0 {name=l49 lab=pad_p}
C {lab_pin.sym} 1500 -170 0 0 {name=l50 lab=vss}
T {wire estimate} 1520 -160 0 0 0.2 0.2 {}
C {capa.sym} 1620 -200 0 0 {name=C2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1620 -230 0 0 {name=l51 lab=pad_n}
C {lab_pin.sym} 1620 -170 0 0 {name=l52 lab=vss}
T {wire estimate} 1640 -160 0 0 0.2 0.2 {}
C {capa.sym} 1740 -200 0 0 {name=C3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1740 -230 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1740 -170 0 0 {name=l54 lab=vss}
T {wire estimate} 1760 -160 0 0 0.2 0.2 {}
C {capa.sym} 1860 -200 0 0 {name=C4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1860 -230 0 0 {name=l55 lab=mid}
C {lab_pin.sym} 1860 -170 0 0 {name=l56 lab=vss}
T {wire estimate} 1880 -160 0 0 0.2 0.2 {}
