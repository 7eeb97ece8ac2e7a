v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -100 -200 -40 -200 {lab=sel[0]}
N -100 -280 -100 -200 {lab=sel[0]}
N -100 -280 190 -280 {lab=sel[0]}
N -300 -280 -100 -280 {lab=sel[0]}
N 40 -200 120 -200 {lab=sel0_b}
N 120 -200 120 -140 {lab=sel0_b}
N 120 -140 120 -80 {lab=sel0_b}
N 120 -80 190 -80 {lab=sel0_b}
N 160 -320 190 -320 {lab=sel[1]}
N 160 -320 160 -120 {lab=sel[1]}
N 160 -120 190 -120 {lab=sel[1]}
N 160 -120 160 100 {lab=sel[1]}
N 160 100 210 100 {lab=sel[1]}
N 160 -360 160 -320 {lab=sel[1]}
N -300 -360 160 -360 {lab=sel[1]}
N 290 100 360 100 {lab=on_m_b}
N 360 100 410 100 {lab=on_m_b}
N 310 -300 360 -300 {lab=on_p}
N 360 -380 360 -300 {lab=on_p}
N 360 -380 760 -380 {lab=on_p}
N 760 -380 760 -300 {lab=on_p}
N 760 -300 780 -300 {lab=on_p}
N 820 -270 970 -270 {lab=out}
N 970 -270 1100 -270 {lab=out}
N 310 -100 360 -100 {lab=on_n}
N 360 -180 360 -100 {lab=on_n}
N 360 -180 760 -180 {lab=on_n}
N 760 -180 760 -100 {lab=on_n}
N 760 -100 780 -100 {lab=on_n}
N 820 -70 970 -70 {lab=out}
N 970 -70 1100 -70 {lab=out}
N 490 100 600 100 {lab=on_m}
N 600 100 780 100 {lab=on_m}
N 820 130 970 130 {lab=out}
N 970 130 1100 130 {lab=out}
N 1100 -270 1100 -70 {lab=out}
N 1100 -70 1100 130 {lab=out}
N 1100 -70 1200 -70 {lab=out}
N 1200 -70 1250 -70 {lab=out}
N 820 -700 820 -330 {lab=pad_p}
N -300 -700 -200 -700 {lab=pad_p}
N -200 -700 820 -700 {lab=pad_p}
N 820 -160 820 -130 {lab=pad_n}
N 640 -160 820 -160 {lab=pad_n}
N 640 -600 640 -160 {lab=pad_n}
N -300 -600 -150 -600 {lab=pad_n}
N -150 -600 640 -600 {lab=pad_n}
N 820 40 820 70 {lab=mid}
N 640 40 820 40 {lab=mid}
N 640 -10 640 20 {lab=mid}
N 640 20 640 40 {lab=mid}
N 640 -10 640 20 {lab=mid}
N 640 20 640 40 {lab=mid}
N 600 -10 640 -10 {lab=mid}
N 600 -500 600 -10 {lab=mid}
N -300 -500 -100 -500 {lab=mid}
N -100 -500 600 -500 {lab=mid}
C {sky130_stdcells/inv_1.sym} 0 -200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {Minimum size, static select} -60 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 250 -300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {as x1} 190 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 250 -100 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {as x1} 190 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 250 100 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {Codes 2 and 3 both select mid} 190 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 450 100 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {as x1} 390 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 -300 0 0 {name=M1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 820 -300 0 0 {name=l1 lab=vss}
T {Native NMOS alone, so the path conducts over the whole pad range at every corner. 2 um keeps 2.5 GHz at ss up to 3VDD/4 for 24 fF on the selected pad.} 740 -260 0 0 0.2 0.2 {}
T {Its threshold is near zero, so with the gate at vss it is off only while both terminals stay above about 0.5 V. An idle pad reaches VDD/4 on every transition bit, where it leaks 0.35 uA at ff and 125 C. A standard-threshold device in series stops that but loses the mid-rail at ss and -40 C.} 740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 -100 0 0 {name=M3
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 820 -100 0 0 {name=l3 lab=vss}
T {as M1} 740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 100 0 0 {name=M5
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 820 100 0 0 {name=l5 lab=vss}
T {Same as the pad switches. The trim then sees the sampler through the same source impedance as the scan, so the kickback it nulls is the one the scan has.} 740 140 0 0 0.2 0.2 {}
C {lab_wire.sym} 360 -380 0 0 {name=l7 sig_type=std_logic lab=on_p}
C {lab_wire.sym} 360 -180 0 0 {name=l9 sig_type=std_logic lab=on_n}
C {lab_wire.sym} 600 100 0 0 {name=l11 sig_type=std_logic lab=on_m}
C {lab_wire.sym} 360 100 0 0 {name=l12 sig_type=std_logic lab=on_m_b}
C {lab_wire.sym} 120 -140 0 0 {name=l13 sig_type=std_logic lab=sel0_b}
C {capa.sym} -200 -670 0 0 {name=C1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -200 -640 0 0 {name=l14 lab=vss}
C {capa.sym} -150 -570 0 0 {name=C2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -150 -540 0 0 {name=l15 lab=vss}
C {capa.sym} -100 -470 0 0 {name=C4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -100 -440 0 0 {name=l16 lab=vss}
C {capa.sym} 1200 -40 0 0 {name=C3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 -10 0 0 {name=l17 lab=vss}
T {wire estimates, C1 to C4} -260 -760 0 0 0.2 0.2 {}
C {ipin.sym} -300 -700 0 0 {name=p18 lab=pad_p}
C {ipin.sym} -300 -600 0 0 {name=p19 lab=pad_n}
C {ipin.sym} -300 -500 0 0 {name=p20 lab=mid}
C {ipin.sym} -300 -360 0 0 {name=p21 lab=sel[1]}
C {ipin.sym} -300 -280 0 0 {name=p22 lab=sel[0]}
C {opin.sym} 1250 -70 0 0 {name=p23 lab=out}
C {iopin.sym} -300 300 0 0 {name=p24 lab=vdd}
C {iopin.sym} -300 340 0 0 {name=p25 lab=vss}
C {lab_pin.sym} -300 300 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -300 340 0 1 {name=l27 lab=vss}
