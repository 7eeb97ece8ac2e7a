v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 20 330 20 360 {lab=vss}
N 780 330 780 360 {lab=vss}
N -80 190 -80 360 {lab=vss}
N 880 190 880 360 {lab=vss}
N 180 330 180 360 {lab=vss}
N 620 330 620 360 {lab=vss}
N -80 360 20 360 {lab=vss}
N 20 360 180 360 {lab=vss}
N 180 360 620 360 {lab=vss}
N 620 360 780 360 {lab=vss}
N 780 360 880 360 {lab=vss}
N -80 100 -80 130 {lab=qa}
N 180 100 180 130 {lab=qa}
N 80 30 80 100 {lab=qa}
N 180 30 180 100 {lab=qa}
N -80 100 0 100 {lab=qa}
N 0 100 40 100 {lab=qa}
N 40 100 80 100 {lab=qa}
N 80 100 180 100 {lab=qa}
N 880 100 880 130 {lab=qb}
N 620 100 620 130 {lab=qb}
N 620 30 620 100 {lab=qb}
N 720 30 720 100 {lab=qb}
N 620 100 720 100 {lab=qb}
N 720 100 760 100 {lab=qb}
N 760 100 800 100 {lab=qb}
N 800 100 880 100 {lab=qb}
N 80 -70 80 -30 {lab=tail}
N 180 -70 180 -30 {lab=tail}
N 620 -70 620 -30 {lab=tail}
N 720 -70 720 -30 {lab=tail}
N 420 -100 420 -70 {lab=tail}
N 80 -70 180 -70 {lab=tail}
N 180 -70 300 -70 {lab=tail}
N 300 -70 420 -70 {lab=tail}
N 420 -70 500 -70 {lab=tail}
N 500 -70 620 -70 {lab=tail}
N 620 -70 720 -70 {lab=tail}
N 420 -200 420 -160 {lab=vdd}
N 20 230 20 270 {lab=oa}
N 180 230 180 270 {lab=oa}
N 580 230 580 300 {lab=oa}
N 180 190 180 230 {lab=oa}
N 580 160 580 230 {lab=oa}
N -200 230 20 230 {lab=oa}
N 20 230 180 230 {lab=oa}
N 180 230 580 230 {lab=oa}
N -200 230 -200 400 {lab=oa}
N -200 400 -200 450 {lab=oa}
N -200 450 -200 600 {lab=oa}
N -320 450 -200 450 {lab=oa}
N 220 250 220 300 {lab=ob}
N 220 160 220 250 {lab=ob}
N 780 250 780 270 {lab=ob}
N 220 250 220 300 {lab=ob}
N 620 250 620 270 {lab=ob}
N 220 160 220 250 {lab=ob}
N 620 190 620 250 {lab=ob}
N 220 250 620 250 {lab=ob}
N 620 250 780 250 {lab=ob}
N 780 250 1000 250 {lab=ob}
N 1000 250 1000 400 {lab=ob}
N 1000 400 1000 450 {lab=ob}
N 1000 450 1000 600 {lab=ob}
N 1000 450 1120 450 {lab=ob}
N -260 300 -20 300 {lab=clk_b}
N -260 160 -120 160 {lab=clk_b}
N 340 -130 380 -130 {lab=clk_b}
N 340 -240 340 -130 {lab=clk_b}
N -260 -240 340 -240 {lab=clk_b}
N 820 300 840 300 {lab=clk_b}
N 840 300 840 420 {lab=clk_b}
N -260 420 840 420 {lab=clk_b}
N 920 160 960 160 {lab=clk_b}
N 960 160 960 420 {lab=clk_b}
N 840 420 960 420 {lab=clk_b}
N -320 230 -260 230 {lab=clk_b}
N -260 -240 -260 160 {lab=clk_b}
N -260 160 -260 230 {lab=clk_b}
N -260 230 -260 300 {lab=clk_b}
N -260 300 -260 420 {lab=clk_b}
N 120 -110 120 0 {lab=refn}
N 220 -110 220 0 {lab=inp}
N 580 -110 580 0 {lab=inn}
N 680 -110 680 0 {lab=refp}
N -120 600 -40 600 {lab=sa}
N -40 600 -40 660 {lab=sa}
N -40 660 -40 730 {lab=sa}
N -40 730 40 730 {lab=sa}
N 1080 600 1120 600 {lab=sb}
N 1120 600 1120 660 {lab=sb}
N 1120 660 1120 700 {lab=sb}
N 560 700 1120 700 {lab=sb}
N 560 700 560 730 {lab=sb}
N 560 730 640 730 {lab=sb}
N 160 750 230 750 {lab=outn}
N 230 750 300 750 {lab=outn}
N 300 750 300 820 {lab=outn}
N 300 820 600 820 {lab=outn}
N 600 770 600 820 {lab=outn}
N 600 770 640 770 {lab=outn}
N 760 750 800 750 {lab=outp}
N 800 750 800 790 {lab=outp}
N 800 790 800 860 {lab=outp}
N 0 860 800 860 {lab=outp}
N 0 770 0 860 {lab=outp}
N 0 770 40 770 {lab=outp}
N 800 790 850 790 {lab=outp}
N 800 860 880 860 {lab=outp}
N 600 820 600 940 {lab=outn}
N -140 360 -80 360 {lab=vss}
N 20 300 40 300 {lab=vss}
N 40 300 40 330 {lab=vss}
N 40 330 20 330 {lab=vss}
N 780 300 760 300 {lab=vss}
N 760 300 760 330 {lab=vss}
N 760 330 780 330 {lab=vss}
N -80 160 -60 160 {lab=vss}
N -60 160 -60 190 {lab=vss}
N -60 190 -80 190 {lab=vss}
N 880 160 860 160 {lab=vss}
N 860 160 860 190 {lab=vss}
N 860 190 880 190 {lab=vss}
N 180 300 160 300 {lab=vss}
N 160 300 160 330 {lab=vss}
N 160 330 180 330 {lab=vss}
N 620 300 640 300 {lab=vss}
N 640 300 640 330 {lab=vss}
N 640 330 620 330 {lab=vss}
N 180 160 160 160 {lab=vdd}
N 160 160 160 -280 {lab=vdd}
N 620 160 640 160 {lab=vdd}
N 640 160 640 -280 {lab=vdd}
N 80 0 60 0 {lab=vdd}
N 60 0 60 -280 {lab=vdd}
N 180 0 140 0 {lab=vdd}
N 140 0 140 -280 {lab=vdd}
N 620 0 660 0 {lab=vdd}
N 660 0 660 -280 {lab=vdd}
N 720 0 740 0 {lab=vdd}
N 740 0 740 -280 {lab=vdd}
N 420 -130 440 -130 {lab=vdd}
N 440 -130 440 -160 {lab=vdd}
N 440 -160 420 -160 {lab=vdd}
N -320 510 -320 960 {lab=vss}
N 1120 510 1100 510 {lab=vss}
N 1100 510 1100 960 {lab=vss}
N 40 160 60 160 {lab=vss}
N 60 160 60 960 {lab=vss}
N 760 160 740 160 {lab=vss}
N 740 160 740 960 {lab=vss}
N 300 -10 280 -10 {lab=vss}
N 280 -10 280 960 {lab=vss}
N -320 290 -340 290 {lab=vss}
N -340 290 -340 960 {lab=vss}
N 850 850 850 960 {lab=vss}
N 230 810 230 960 {lab=vss}
N 420 -200 420 -280 {lab=vdd}
N 60 -280 140 -280 {lab=vdd}
N 140 -280 160 -280 {lab=vdd}
N 160 -280 420 -280 {lab=vdd}
N 420 -280 640 -280 {lab=vdd}
N 640 -280 660 -280 {lab=vdd}
N 660 -280 740 -280 {lab=vdd}
N -140 360 -140 960 {lab=vss}
N -340 960 -320 960 {lab=vss}
N -320 960 -140 960 {lab=vss}
N -140 960 60 960 {lab=vss}
N 60 960 230 960 {lab=vss}
N 230 960 280 960 {lab=vss}
N 280 960 740 960 {lab=vss}
N 740 960 850 960 {lab=vss}
N 850 960 1100 960 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M9
L=0.15
W=0.42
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
T {Minimum width, discharges the output node within half a cycle at ss} -60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 1 {name=M10
L=0.15
W=0.42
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
T {as M9} 740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 160 0 0 {name=M11
L=0.15
W=0.42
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
T {Clears the input drains, so no decision is remembered} -160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 1 {name=M12
L=0.15
W=0.42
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
T {as M11} 840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 1 {name=M7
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {Low-threshold NMOS regeneration. The outputs start from ground, so this pair turns on about 0.15 V sooner than a standard one. A standard 0.5 um pair left 2 mV decisions unresolved at the reset edge at ss.} 140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M8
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {as M7} 540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 160 0 1 {name=M5
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {Low-threshold PMOS regeneration at the kit's least length for it. A standard pair at 0.15 um had too little gate drive at ss and -40 C, where oa and ob stopped near 0.7 V and small decisions after a sign change stayed unresolved.} 140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 160 0 0 {name=M6
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {as M5} 540 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 1 {name=M4
L=0.35
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {as M1} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 1 {name=M1
L=0.35
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {Low threshold: a standard PMOS has about 0.9 V of threshold and is off with its gate at the middle. Kit minimum length for the lvt PMOS. It cuts the drain load on qa and qb and speeds the decision at ss (1.4 um2 a device).} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2
L=0.35
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {as M1} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M3
L=0.35
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {Reference pair crossed against the signal pair, so the sign is (inp - inn) - (refp - refn)} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -130 0 0 {name=M0
L=0.15
W=16
nf=8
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
T {Twice the NMOS tail for the hole mobility, so the decision is as fast at ss} 340 -90 0 0 0.2 0.2 {}
C {capa.sym} -320 480 0 0 {name=C1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1120 480 0 0 {name=C2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 40 130 0 0 {name=C3
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 760 130 0 0 {name=C4
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 300 -40 0 0 {name=C5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -320 260 0 0 {name=C6
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_wire.sym} -200 400 0 0 {name=l20 sig_type=std_logic lab=oa}
C {lab_wire.sym} 1000 400 0 0 {name=l21 sig_type=std_logic lab=ob}
C {lab_wire.sym} 0 100 0 0 {name=l22 sig_type=std_logic lab=qa}
C {lab_wire.sym} 800 100 0 0 {name=l23 sig_type=std_logic lab=qb}
C {lab_wire.sym} 500 -70 0 0 {name=l24 sig_type=std_logic lab=tail}
T {wire estimates, C1 to C8} -360 -130 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -160 600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {Equal loads on both regeneration nodes} -220 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1040 600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {as x1} 980 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 100 750 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {Double strength for the slow corner, holds the decision through the next reset} 40 790 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 700 750 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {as x4} 640 790 0 0 0.2 0.2 {}
C {capa.sym} 850 820 0 0 {name=C7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 230 780 0 0 {name=C8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_wire.sym} -40 660 0 0 {name=l27 sig_type=std_logic lab=sa}
C {lab_wire.sym} 1120 660 0 0 {name=l28 sig_type=std_logic lab=sb}
C {ipin.sym} 220 -110 0 0 {name=p29 lab=inp}
C {ipin.sym} 580 -110 0 0 {name=p30 lab=inn}
C {ipin.sym} 680 -110 0 0 {name=p31 lab=refp}
C {ipin.sym} 120 -110 0 0 {name=p32 lab=refn}
C {ipin.sym} -260 420 0 0 {name=p33 lab=clk_b}
C {opin.sym} 880 860 0 0 {name=p34 lab=outp}
C {opin.sym} 600 940 0 0 {name=p35 lab=outn}
C {iopin.sym} 420 -200 0 0 {name=p36 lab=vdd}
C {iopin.sym} -140 360 0 0 {name=p37 lab=vss}
