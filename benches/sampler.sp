Scan sampler offset after the bring-up trim, one mismatch sample
.param vdd=1.8
.param vcm={vdd/2}
.csparam vdd_run={vdd}
.options klu bypass=1
* Source stepping in place of gmin stepping: at ff, -40 C, gmin stepping ended
* on a false operating point with the ladder's middle 39 mV low.
.options gminsteps=0
.include $ROOT/benches/common/edges.spice
.include $ROOT/spice/scan_sampler.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* pads: 50 ohm driver against the 50 ohm line, 200 fF of pad and ESD
vpadp spadp 0 {vcm}
rpadp spadp pad_p 25
cpadp pad_p 0 200f
vpadn spadn 0 {vcm}
rpadn spadn pad_n 25
cpadn pad_n 0 200f

* sense mux select, 2 for the ladder middle and 0 for pad_p
vsel1 ssel1 0 {vdd}
xsel1 ssel1 sel1 vbench 0 bench_edge
vsel0 ssel0 0 0
xsel0 ssel0 sel0 vbench 0 bench_edge
xmux pad_p pad_n center sel1 sel0 sig vdd 0 sense_mux

* Ladder near its middle. The whole cell takes about 17 s to read and 15 ms a
* Newton iteration with mismatch, so it cannot run 24 samples in the budget.
* Here the string is whole, with its 304 units, and its output side is the
* cell's own: hold capacitors and always-on switches. The 8-bit mux is
* replaced by one 1 um switch on each of the 25 taps that a trim of up to
* 12 half steps reaches. The mux is static through a decision, and the hold
* capacitor, not the mux, takes the kickback.
.subckt units4 a b vss
xr1 a n1 vss sky130_fd_pr__res_high_po_5p73 l=4
xr2 n1 n2 vss sky130_fd_pr__res_high_po_5p73 l=4
xr3 n2 n3 vss sky130_fd_pr__res_high_po_5p73 l=4
xr4 n3 b vss sky130_fd_pr__res_high_po_5p73 l=4
.ends units4

.subckt units140 a b vss
x1 a n1 vss units4
x2 n1 n2 vss units4
x3 n2 n3 vss units4
x4 n3 n4 vss units4
x5 n4 n5 vss units4
x6 n5 n6 vss units4
x7 n6 n7 vss units4
x8 n7 n8 vss units4
x9 n8 n9 vss units4
x10 n9 n10 vss units4
x11 n10 n11 vss units4
x12 n11 n12 vss units4
x13 n12 n13 vss units4
x14 n13 n14 vss units4
x15 n14 n15 vss units4
x16 n15 n16 vss units4
x17 n16 n17 vss units4
x18 n17 n18 vss units4
x19 n18 n19 vss units4
x20 n19 n20 vss units4
x21 n20 n21 vss units4
x22 n21 n22 vss units4
x23 n22 n23 vss units4
x24 n23 n24 vss units4
x25 n24 n25 vss units4
x26 n25 n26 vss units4
x27 n26 n27 vss units4
x28 n27 n28 vss units4
x29 n28 n29 vss units4
x30 n29 n30 vss units4
x31 n30 n31 vss units4
x32 n31 n32 vss units4
x33 n32 n33 vss units4
x34 n33 n34 vss units4
x35 n34 b vss units4
.ends units140

.subckt tap_switch tap hold on off vdd vss
xn tap on hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xp hold off tap vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends tap_switch

* string: 140 units below tap 66, 24 tap units, 140 units above tap 90
xbottom 0 t66 0 units140
xu66 t66 t67 0 sky130_fd_pr__res_high_po_5p73 l=4
xu67 t67 t68 0 sky130_fd_pr__res_high_po_5p73 l=4
xu68 t68 t69 0 sky130_fd_pr__res_high_po_5p73 l=4
xu69 t69 t70 0 sky130_fd_pr__res_high_po_5p73 l=4
xu70 t70 t71 0 sky130_fd_pr__res_high_po_5p73 l=4
xu71 t71 t72 0 sky130_fd_pr__res_high_po_5p73 l=4
xu72 t72 t73 0 sky130_fd_pr__res_high_po_5p73 l=4
xu73 t73 t74 0 sky130_fd_pr__res_high_po_5p73 l=4
xu74 t74 t75 0 sky130_fd_pr__res_high_po_5p73 l=4
xu75 t75 t76 0 sky130_fd_pr__res_high_po_5p73 l=4
xu76 t76 t77 0 sky130_fd_pr__res_high_po_5p73 l=4
xu77 t77 center 0 sky130_fd_pr__res_high_po_5p73 l=4
xu78 center t79 0 sky130_fd_pr__res_high_po_5p73 l=4
xu79 t79 t80 0 sky130_fd_pr__res_high_po_5p73 l=4
xu80 t80 t81 0 sky130_fd_pr__res_high_po_5p73 l=4
xu81 t81 t82 0 sky130_fd_pr__res_high_po_5p73 l=4
xu82 t82 t83 0 sky130_fd_pr__res_high_po_5p73 l=4
xu83 t83 t84 0 sky130_fd_pr__res_high_po_5p73 l=4
xu84 t84 t85 0 sky130_fd_pr__res_high_po_5p73 l=4
xu85 t85 t86 0 sky130_fd_pr__res_high_po_5p73 l=4
xu86 t86 t87 0 sky130_fd_pr__res_high_po_5p73 l=4
xu87 t87 t88 0 sky130_fd_pr__res_high_po_5p73 l=4
xu88 t88 t89 0 sky130_fd_pr__res_high_po_5p73 l=4
xu89 t89 t90 0 sky130_fd_pr__res_high_po_5p73 l=4
xtop t90 vdd 0 units140
xccenter center 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mf=3 m=3

* tap switches, all off until the control block picks one
xs66 t66 hold g66 gb66 vdd 0 tap_switch
vg66 g66 0 0
vgb66 gb66 0 {vdd}
xs67 t67 hold g67 gb67 vdd 0 tap_switch
vg67 g67 0 0
vgb67 gb67 0 {vdd}
xs68 t68 hold g68 gb68 vdd 0 tap_switch
vg68 g68 0 0
vgb68 gb68 0 {vdd}
xs69 t69 hold g69 gb69 vdd 0 tap_switch
vg69 g69 0 0
vgb69 gb69 0 {vdd}
xs70 t70 hold g70 gb70 vdd 0 tap_switch
vg70 g70 0 0
vgb70 gb70 0 {vdd}
xs71 t71 hold g71 gb71 vdd 0 tap_switch
vg71 g71 0 0
vgb71 gb71 0 {vdd}
xs72 t72 hold g72 gb72 vdd 0 tap_switch
vg72 g72 0 0
vgb72 gb72 0 {vdd}
xs73 t73 hold g73 gb73 vdd 0 tap_switch
vg73 g73 0 0
vgb73 gb73 0 {vdd}
xs74 t74 hold g74 gb74 vdd 0 tap_switch
vg74 g74 0 0
vgb74 gb74 0 {vdd}
xs75 t75 hold g75 gb75 vdd 0 tap_switch
vg75 g75 0 0
vgb75 gb75 0 {vdd}
xs76 t76 hold g76 gb76 vdd 0 tap_switch
vg76 g76 0 0
vgb76 gb76 0 {vdd}
xs77 t77 hold g77 gb77 vdd 0 tap_switch
vg77 g77 0 0
vgb77 gb77 0 {vdd}
xs78 center hold g78 gb78 vdd 0 tap_switch
vg78 g78 0 0
vgb78 gb78 0 {vdd}
xs79 t79 hold g79 gb79 vdd 0 tap_switch
vg79 g79 0 0
vgb79 gb79 0 {vdd}
xs80 t80 hold g80 gb80 vdd 0 tap_switch
vg80 g80 0 0
vgb80 gb80 0 {vdd}
xs81 t81 hold g81 gb81 vdd 0 tap_switch
vg81 g81 0 0
vgb81 gb81 0 {vdd}
xs82 t82 hold g82 gb82 vdd 0 tap_switch
vg82 g82 0 0
vgb82 gb82 0 {vdd}
xs83 t83 hold g83 gb83 vdd 0 tap_switch
vg83 g83 0 0
vgb83 gb83 0 {vdd}
xs84 t84 hold g84 gb84 vdd 0 tap_switch
vg84 g84 0 0
vgb84 gb84 0 {vdd}
xs85 t85 hold g85 gb85 vdd 0 tap_switch
vg85 g85 0 0
vgb85 gb85 0 {vdd}
xs86 t86 hold g86 gb86 vdd 0 tap_switch
vg86 g86 0 0
vgb86 gb86 0 {vdd}
xs87 t87 hold g87 gb87 vdd 0 tap_switch
vg87 g87 0 0
vgb87 gb87 0 {vdd}
xs88 t88 hold g88 gb88 vdd 0 tap_switch
vg88 g88 0 0
vgb88 gb88 0 {vdd}
xs89 t89 hold g89 gb89 vdd 0 tap_switch
vg89 g89 0 0
vgb89 gb89 0 {vdd}
xs90 t90 hold g90 gb90 vdd 0 tap_switch
vg90 g90 0 0
vgb90 gb90 0 {vdd}

* hold capacitor and output switches, as in the ladder
xchold hold 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mf=1 m=1
xmref_n hold vdd ref 0 sky130_fd_pr__nfet_03v3_nvt l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmdummy1_n hold 0 ref 0 sky130_fd_pr__nfet_03v3_nvt l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmdummy2_n hold 0 ref 0 sky130_fd_pr__nfet_03v3_nvt l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmmid_n center vdd mid 0 sky130_fd_pr__nfet_03v3_nvt l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cref ref 0 5f
cmid mid 0 5f

* samplers at 1 GHz, first rising edge at 0.05 ns, through an inv_4 like the
* phase mux's output stage
vclk sclk 0 pulse(0 {vdd} 0.05n 30p 30p 0.47n 1n)
xclk sclk clk vbench 0 bench_edge
vlower slower 0 0
xlower slower lower vbench 0 bench_edge
xsampler sig mid ref clk lower out vdd 0 scan_sampler

* decimator as the sampler's load, its word clock and restart held low
vword sword 0 0
xword sword word_low vbench 0 bench_edge
xdecimator out clk word_low word_low kept vdd 0 decimator

* Both decision latches start at 0. Left to the operating point they sat at
* their balance point, and a weak first decision then pulled them either way.
.ic v(xsampler.outp_n)=0 v(xsampler.outn_n)={vdd} v(xsampler.outp_p)=0 v(xsampler.outn_p)={vdd}

.control
set num_threads=1
let half_step = vdd_run/304
let worst_offset = 0
let failed = 0
let half_supply = vdd_run/2
let tap_on = 78

* Each decision is its own run from an operating point, which holds the ladder
* at its settled levels. The decision read is the second one, at 2.2 ns, when
* the decimator would take it. Without noise every decision of a point is the
* same, so this one stands for the majority of eight that the logic takes.
* A 20 ps step cap keeps every decision of the 10 ps runs and saves a third.
foreach lower 0 1
  let lower_level = vdd_run*$lower
  alter vlower = $&lower_level

  * trim with the sense mux on the ladder middle
  alter vsel1 = $&vdd_run
  alter vpadp = $&half_supply
  let trial = 0
  let first = 1
  let searching = 1
  while searching > 0
    let tap = 78 + trial
    alter vg$&tap_on = 0
    alter vgb$&tap_on = $&vdd_run
    alter vg$&tap = $&vdd_run
    alter vgb$&tap = 0
    let tap_on = tap
    tran 20p 2.2n
    let last = v(out)[length(v(out)) - 1]
    let middle_now = v(mid)[0]
    set decision = "$&last"
    set middle = "$&middle_now"
    destroy all
    let decision = $decision gt vdd_run/2
    if first > 0
      let first = 0
      let reference = decision
      let middle = $middle
    else
      if decision ne reference
        let searching = 0
      end
    end
    if searching > 0
      let trial = trial + 2*reference - 1
      if abs(trial) > 12
        let searching = 0
        let failed = 1
      end
    end
  end

  * the lowest tap at which the middle reads 0
  let trim = trial + 1 - reference
  print trim
  if failed > 0
    let trim = 0
  end

  * residual offset: pad_p level at which the trimmed sampler flips
  alter vsel1 = 0
  let tap = 78 + trim
  alter vg$&tap_on = 0
  alter vgb$&tap_on = $&vdd_run
  alter vg$&tap = $&vdd_run
  alter vgb$&tap = 0
  let tap_on = tap

  * The trim leaves the flip between the middle and one half step above it,
  * so a window of one half step is halved there first. When every decision
  * in the window agrees, its edge is tried and the window moves on.
  let centre = middle + half_step/2
  let found = 0
  let tries = 0
  while found = 0
    let low = centre - half_step/2
    let high = centre + half_step/2
    let ones = 0
    let zeros = 0
    while high - low > 0.15*half_step
      let pad_level = (low + high)/2
      alter vpadp = $&pad_level
      tran 20p 2.2n
      let last = v(out)[length(v(out)) - 1]
      set decision = "$&last"
      destroy all
      if $decision gt vdd_run/2
        let high = pad_level
        let ones = ones + 1
      else
        let low = pad_level
        let zeros = zeros + 1
      end
    end
    let found = 1
    if ones = 0
      let edge = centre + half_step/2
    end
    if zeros = 0
      let edge = centre - half_step/2
    end
    if ones*zeros = 0
      alter vpadp = $&edge
      tran 20p 2.2n
      let last = v(out)[length(v(out)) - 1]
      set decision = "$&last"
      destroy all
      if ones = 0
        if $decision lt vdd_run/2
          let found = 0
          let centre = centre + half_step
        end
      else
        if $decision gt vdd_run/2
          let found = 0
          let centre = centre - half_step
        end
      end
    end
    let tries = tries + 1
    if tries > 8
      let found = 2
      let failed = 1
    end
  end
  let trimmed_mv = ((low + high)/2 - middle)*1e3
  print trimmed_mv
  if abs(trimmed_mv) > worst_offset
    let worst_offset = abs(trimmed_mv)
  end
end

* A trim that runs off its range or a flip that is never found reads as 1 V.
if failed > 0
  let worst_offset = 1000
end
let offset_trimmed_mv = worst_offset
print offset_trimmed_mv
rusage all
.endc
.end
