v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {opin.sym} -400 240 0 0 {name=p6 lab=outp}
C {opin.sym} -400 280 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 360 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p9 lab=vss}
T {precharge} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M9
L=0.15
W=0.6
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
C {lab_pin.sym} 20 -270 0 0 {name=l10 lab=oa}
C {lab_pin.sym} -20 -300 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 20 -330 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l13 lab=vdd}
T {Resets within half a 1 GHz cycle at ss, kept small for kickback} -40 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M10
L=0.15
W=0.6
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
C {lab_pin.sym} 320 -270 0 0 {name=l14 lab=ob}
C {lab_pin.sym} 280 -300 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 320 -330 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l17 lab=vdd}
T {as M9} 260 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M11
L=0.15
W=0.5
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
C {lab_pin.sym} 620 -270 0 0 {name=l18 lab=pa}
C {lab_pin.sym} 580 -300 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 620 -330 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l21 lab=vdd}
T {Small, resets the input drains too, so no decision is remembered.} 560 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M12
L=0.15
W=0.5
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
C {lab_pin.sym} 920 -270 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 880 -300 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 920 -330 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l25 lab=vdd}
T {as M11} 860 -255 0 0 0.2 0.2 {}
T {regeneration} 0 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 0 {name=l26 lab=oa}
C {lab_pin.sym} -20 -100 0 0 {name=l27 lab=ob}
C {lab_pin.sym} 20 -130 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l29 lab=vdd}
T {Regeneration, sized with the NMOS pair} -40 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -70 0 0 {name=l30 lab=ob}
C {lab_pin.sym} 280 -100 0 0 {name=l31 lab=oa}
C {lab_pin.sym} 320 -130 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l33 lab=vdd}
T {as M7} 260 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M5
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
C {lab_pin.sym} 20 70 0 0 {name=l34 lab=oa}
C {lab_pin.sym} -20 100 0 0 {name=l35 lab=ob}
C {lab_pin.sym} 20 130 0 0 {name=l36 lab=pa}
C {lab_pin.sym} 20 100 0 0 {name=l37 lab=vss}
T {Regeneration, minimum length. Kept at 1 um because at 2 um the pair mostly loads its own nodes and a 2 mV decision settles too late at ss.} -40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M6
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
C {lab_pin.sym} 320 70 0 0 {name=l38 lab=ob}
C {lab_pin.sym} 280 100 0 0 {name=l39 lab=oa}
C {lab_pin.sym} 320 130 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 320 100 0 0 {name=l41 lab=vss}
T {as M5} 260 145 0 0 0.2 0.2 {}
T {signal pair and reference pair} 0 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1
L=0.5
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
C {lab_pin.sym} 20 270 0 0 {name=l42 lab=pa}
C {lab_pin.sym} -20 300 0 0 {name=l43 lab=inp}
C {lab_pin.sym} 20 330 0 0 {name=l44 lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l45 lab=vss}
T {Long gates for offset, 2 um2 a device} -40 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M4
L=0.5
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
C {lab_pin.sym} 320 270 0 0 {name=l46 lab=pa}
C {lab_pin.sym} 280 300 0 0 {name=l47 lab=refn}
C {lab_pin.sym} 320 330 0 0 {name=l48 lab=tail}
C {lab_pin.sym} 320 300 0 0 {name=l49 lab=vss}
T {as M1} 260 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M2
L=0.5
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
C {lab_pin.sym} 620 270 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 580 300 0 0 {name=l51 lab=inn}
C {lab_pin.sym} 620 330 0 0 {name=l52 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l53 lab=vss}
T {as M1} 560 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M3
L=0.5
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
C {lab_pin.sym} 920 270 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 880 300 0 0 {name=l55 lab=refp}
C {lab_pin.sym} 920 330 0 0 {name=l56 lab=tail}
C {lab_pin.sym} 920 300 0 0 {name=l57 lab=vss}
T {Reference pair crossed against the signal pair, so the sign is (inp - inn) - (refp - refn).} 860 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=M0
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
C {lab_pin.sym} 470 470 0 0 {name=l58 lab=tail}
C {lab_pin.sym} 430 500 0 0 {name=l59 lab=clk}
C {lab_pin.sym} 470 530 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 470 500 0 0 {name=l61 lab=vss}
T {Tail switch, 2 mV decided within 0.5 ns at typical} 410 545 0 0 0.2 0.2 {}
T {output latch} 1300 -170 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 -100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 -100 0 0 {name=l62 lab=oa}
C {lab_pin.sym} 1440 -100 0 0 {name=l63 lab=sa}
T {Equal loads on both regeneration nodes} 1340 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 0 0 0 {name=l64 lab=ob}
C {lab_pin.sym} 1440 0 0 0 {name=l65 lab=sb}
T {as x1} 1340 50 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 1400 150 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 130 0 0 {name=l66 lab=sb}
C {lab_pin.sym} 1340 170 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 1460 150 0 0 {name=l68 lab=outp}
T {Double strength for the slow corner, holds the decision through the next reset} 1340 200 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 1400 300 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 280 0 0 {name=l69 lab=sa}
C {lab_pin.sym} 1340 320 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 1460 300 0 0 {name=l71 lab=outn}
T {as x3} 1340 350 0 0 0.2 0.2 {}
C {capa.sym} 1900 0 0 0 {name=C1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1900 -30 0 0 {name=l72 lab=oa}
C {lab_pin.sym} 1900 30 0 0 {name=l73 lab=vss}
T {wire estimate} 1920 40 0 0 0.2 0.2 {}
C {capa.sym} 2020 0 0 0 {name=C2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2020 -30 0 0 {name=l74 lab=ob}
C {lab_pin.sym} 2020 30 0 0 {name=l75 lab=vss}
T {wire estimate} 2040 40 0 0 0.2 0.2 {}
C {capa.sym} 2140 0 0 0 {name=C3
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2140 -30 0 0 {name=l76 lab=pa}
C {lab_pin.sym} 2140 30 0 0 {name=l77 lab=vss}
T {wire estimate} 2160 40 0 0 0.2 0.2 {}
C {capa.sym} 2260 0 0 0 {name=C4
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2260 -30 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 2260 30 0 0 {name=l79 lab=vss}
T {wire estimate} 2280 40 0 0 0.2 0.2 {}
C {capa.sym} 2380 0 0 0 {name=C5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2380 -30 0 0 {name=l80 lab=tail}
C {lab_pin.sym} 2380 30 0 0 {name=l81 lab=vss}
T {wire estimate} 2400 40 0 0 0.2 0.2 {}
C {capa.sym} 2500 0 0 0 {name=C6
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2500 -30 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 2500 30 0 0 {name=l83 lab=vss}
T {wire estimate} 2520 40 0 0 0.2 0.2 {}
C {capa.sym} 2620 0 0 0 {name=C7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2620 -30 0 0 {name=l84 lab=outp}
C {lab_pin.sym} 2620 30 0 0 {name=l85 lab=vss}
T {wire estimate} 2640 40 0 0 0.2 0.2 {}
C {capa.sym} 2740 0 0 0 {name=C8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2740 -30 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 2740 30 0 0 {name=l87 lab=vss}
T {wire estimate} 2760 40 0 0 0.2 0.2 {}
