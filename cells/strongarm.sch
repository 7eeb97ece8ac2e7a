v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 20 -360 20 -330 {lab=vdd}
N 780 -360 780 -330 {lab=vdd}
N -80 -360 -80 -190 {lab=vdd}
N 880 -360 880 -190 {lab=vdd}
N 180 -360 180 -330 {lab=vdd}
N 620 -360 620 -330 {lab=vdd}
N -80 -360 20 -360 {lab=vdd}
N 20 -360 180 -360 {lab=vdd}
N 180 -360 620 -360 {lab=vdd}
N 620 -360 780 -360 {lab=vdd}
N 780 -360 880 -360 {lab=vdd}
N -80 -130 -80 -100 {lab=pa}
N 180 -130 180 -100 {lab=pa}
N 80 -100 80 -30 {lab=pa}
N 180 -100 180 -30 {lab=pa}
N -80 -100 0 -100 {lab=pa}
N 0 -100 40 -100 {lab=pa}
N 40 -100 80 -100 {lab=pa}
N 80 -100 180 -100 {lab=pa}
N 880 -130 880 -100 {lab=pb}
N 620 -130 620 -100 {lab=pb}
N 620 -100 620 -30 {lab=pb}
N 720 -100 720 -30 {lab=pb}
N 620 -100 720 -100 {lab=pb}
N 720 -100 760 -100 {lab=pb}
N 760 -100 800 -100 {lab=pb}
N 800 -100 880 -100 {lab=pb}
N 80 30 80 70 {lab=tail}
N 180 30 180 70 {lab=tail}
N 620 30 620 70 {lab=tail}
N 720 30 720 70 {lab=tail}
N 420 70 420 100 {lab=tail}
N 80 70 180 70 {lab=tail}
N 180 70 300 70 {lab=tail}
N 300 70 420 70 {lab=tail}
N 420 70 500 70 {lab=tail}
N 500 70 620 70 {lab=tail}
N 620 70 720 70 {lab=tail}
N 420 160 420 200 {lab=vss}
N 20 -270 20 -230 {lab=oa}
N 180 -270 180 -230 {lab=oa}
N 580 -300 580 -230 {lab=oa}
N 180 -230 180 -190 {lab=oa}
N 580 -230 580 -160 {lab=oa}
N -200 -230 20 -230 {lab=oa}
N 20 -230 180 -230 {lab=oa}
N 180 -230 580 -230 {lab=oa}
N -200 -230 -200 0 {lab=oa}
N -200 0 -200 70 {lab=oa}
N -200 70 -200 300 {lab=oa}
N -320 70 -200 70 {lab=oa}
N 220 -300 220 -250 {lab=ob}
N 220 -250 220 -160 {lab=ob}
N 780 -270 780 -250 {lab=ob}
N 220 -300 220 -250 {lab=ob}
N 620 -270 620 -250 {lab=ob}
N 220 -250 220 -160 {lab=ob}
N 620 -250 620 -190 {lab=ob}
N 220 -250 620 -250 {lab=ob}
N 620 -250 780 -250 {lab=ob}
N 780 -250 1000 -250 {lab=ob}
N 1000 -250 1000 0 {lab=ob}
N 1000 0 1000 70 {lab=ob}
N 1000 70 1000 300 {lab=ob}
N 1000 70 1120 70 {lab=ob}
N -260 -300 -20 -300 {lab=clk}
N -260 -160 -120 -160 {lab=clk}
N 340 130 380 130 {lab=clk}
N 340 130 340 240 {lab=clk}
N -260 240 340 240 {lab=clk}
N 820 -300 840 -300 {lab=clk}
N 840 -420 840 -300 {lab=clk}
N -260 -420 840 -420 {lab=clk}
N 920 -160 960 -160 {lab=clk}
N 960 -420 960 -160 {lab=clk}
N 840 -420 960 -420 {lab=clk}
N -320 -230 -260 -230 {lab=clk}
N -260 -420 -260 -300 {lab=clk}
N -260 -300 -260 -230 {lab=clk}
N -260 -230 -260 -160 {lab=clk}
N -260 -160 -260 240 {lab=clk}
N 120 0 120 110 {lab=refn}
N 220 0 220 110 {lab=inp}
N 580 0 580 110 {lab=inn}
N 680 0 680 110 {lab=refp}
N -120 300 -40 300 {lab=sa}
N -40 300 -40 360 {lab=sa}
N -40 360 -40 430 {lab=sa}
N -40 430 40 430 {lab=sa}
N 1080 300 1120 300 {lab=sb}
N 1120 300 1120 360 {lab=sb}
N 1120 360 1120 400 {lab=sb}
N 560 400 1120 400 {lab=sb}
N 560 400 560 430 {lab=sb}
N 560 430 640 430 {lab=sb}
N 160 450 230 450 {lab=outn}
N 230 450 300 450 {lab=outn}
N 300 450 300 520 {lab=outn}
N 300 520 600 520 {lab=outn}
N 600 470 600 520 {lab=outn}
N 600 470 640 470 {lab=outn}
N 760 450 800 450 {lab=outp}
N 800 450 800 490 {lab=outp}
N 800 490 800 560 {lab=outp}
N 0 560 800 560 {lab=outp}
N 0 470 0 560 {lab=outp}
N 0 470 40 470 {lab=outp}
N 800 490 850 490 {lab=outp}
N 800 560 880 560 {lab=outp}
N 600 520 600 640 {lab=outn}
N -140 -360 -80 -360 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 40 -300 40 -330 {lab=vdd}
N 40 -330 20 -330 {lab=vdd}
N 780 -300 760 -300 {lab=vdd}
N 760 -300 760 -330 {lab=vdd}
N 760 -330 780 -330 {lab=vdd}
N -80 -160 -60 -160 {lab=vdd}
N -60 -160 -60 -190 {lab=vdd}
N -60 -190 -80 -190 {lab=vdd}
N 880 -160 860 -160 {lab=vdd}
N 860 -160 860 -190 {lab=vdd}
N 860 -190 880 -190 {lab=vdd}
N 180 -300 160 -300 {lab=vdd}
N 160 -300 160 -330 {lab=vdd}
N 160 -330 180 -330 {lab=vdd}
N 620 -300 640 -300 {lab=vdd}
N 640 -300 640 -330 {lab=vdd}
N 640 -330 620 -330 {lab=vdd}
N 180 -160 160 -160 {lab=vss}
N 160 -160 160 220 {lab=vss}
N 620 -160 640 -160 {lab=vss}
N 640 -160 640 220 {lab=vss}
N 80 0 60 0 {lab=vss}
N 60 0 60 220 {lab=vss}
N 180 0 140 0 {lab=vss}
N 140 0 140 220 {lab=vss}
N 620 0 660 0 {lab=vss}
N 660 0 660 220 {lab=vss}
N 720 0 740 0 {lab=vss}
N 740 0 740 220 {lab=vss}
N 420 130 440 130 {lab=vss}
N 440 130 440 160 {lab=vss}
N 440 160 420 160 {lab=vss}
N -320 130 -320 220 {lab=vss}
N 1120 130 1120 220 {lab=vss}
N 40 -40 40 220 {lab=vss}
N 760 -40 760 220 {lab=vss}
N 300 130 300 220 {lab=vss}
N -320 -170 -340 -170 {lab=vss}
N -340 -170 -340 220 {lab=vss}
N 850 550 830 550 {lab=vss}
N 830 550 830 220 {lab=vss}
N 230 510 210 510 {lab=vss}
N 210 510 210 220 {lab=vss}
N 420 200 420 220 {lab=vss}
N -340 220 -320 220 {lab=vss}
N -320 220 40 220 {lab=vss}
N 40 220 60 220 {lab=vss}
N 60 220 140 220 {lab=vss}
N 140 220 160 220 {lab=vss}
N 160 220 210 220 {lab=vss}
N 210 220 300 220 {lab=vss}
N 300 220 420 220 {lab=vss}
N 420 220 640 220 {lab=vss}
N 640 220 660 220 {lab=vss}
N 660 220 740 220 {lab=vss}
N 740 220 760 220 {lab=vss}
N 760 220 830 220 {lab=vss}
N 830 220 1120 220 {lab=vss}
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
T {Resets within half a 1 GHz cycle at ss, kept small for kickback} -60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 1 {name=M10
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
T {as M9} 740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -160 0 0 {name=M11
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
T {Small, resets the input drains too, so no decision is remembered} -160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 1 {name=M12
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
T {as M11} 840 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 1 {name=M7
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
T {Regeneration, sized with the NMOS pair} 140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M8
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
T {as M7} 540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 1 {name=M5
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
T {Minimum length. At 2 um the pair mostly loads its own nodes and a 2 mV decision settles too late at ss.} 140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=M6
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
T {as M5} 540 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 1 {name=M4
L=0.25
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
T {as M1} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=M1
L=0.25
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
T {Short gates for speed. At 0.5 um the scan sampler left decisions near zero input unfinished at the decimator edge at ss, 1.71 V and 125 C. The trims take up the larger offset (1 um2 a device).} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2
L=0.25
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
T {as M1} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M3
L=0.25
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
T {Reference pair crossed against the signal pair, so the sign is (inp - inn) - (refp - refn)} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 130 0 0 {name=M0
L=0.15
W=8
nf=4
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
T {Tail switch. At 4 um the scan sampler, with its inputs at the ladder middle and kicked down by their own gates, did not finish a decision within the half cycle at ss.} 340 170 0 0 0.2 0.2 {}
C {capa.sym} -320 100 0 0 {name=C1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1120 100 0 0 {name=C2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 40 -70 0 0 {name=C3
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 760 -70 0 0 {name=C4
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 300 100 0 0 {name=C5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -320 -200 0 0 {name=C6
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_wire.sym} -200 0 0 0 {name=l20 sig_type=std_logic lab=oa}
C {lab_wire.sym} 1000 0 0 0 {name=l21 sig_type=std_logic lab=ob}
C {lab_wire.sym} 0 -100 0 0 {name=l22 sig_type=std_logic lab=pa}
C {lab_wire.sym} 800 -100 0 0 {name=l23 sig_type=std_logic lab=pb}
C {lab_wire.sym} 500 70 0 0 {name=l24 sig_type=std_logic lab=tail}
T {wire estimates, C1 to C8} -360 170 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -160 300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {Equal loads on both regeneration nodes} -220 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1040 300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {as x1} 980 340 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 100 450 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {Double strength for the slow corner, holds the decision through the next reset} 40 490 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 700 450 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {as x4} 640 490 0 0 0.2 0.2 {}
C {capa.sym} 850 520 0 0 {name=C7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 230 480 0 0 {name=C8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_wire.sym} -40 360 0 0 {name=l27 sig_type=std_logic lab=sa}
C {lab_wire.sym} 1120 360 0 0 {name=l28 sig_type=std_logic lab=sb}
C {ipin.sym} 220 110 0 0 {name=p29 lab=inp}
C {ipin.sym} 580 110 0 0 {name=p30 lab=inn}
C {ipin.sym} 680 110 0 0 {name=p31 lab=refp}
C {ipin.sym} 120 110 0 0 {name=p32 lab=refn}
C {ipin.sym} -260 -420 0 0 {name=p33 lab=clk}
C {opin.sym} 880 560 0 0 {name=p34 lab=outp}
C {opin.sym} 600 640 0 0 {name=p35 lab=outn}
C {iopin.sym} -140 -360 0 0 {name=p36 lab=vdd}
C {iopin.sym} 420 200 0 0 {name=p37 lab=vss}
