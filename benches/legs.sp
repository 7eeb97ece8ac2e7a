Driver legs for 50 ohm, pull-up and pull-down
.include $ROOT/benches/common/edges.spice

* supplies and termination
* The supply node is not called vdd because ngspice reads a node named like a
* parameter as that parameter once an instance line is past about 100 nodes.
* The pad looks into 50 ohm to VDD/2, the far end's Thevenin load.
vsupply supply 0 {vdd}
vbench vbench 0 {vdd}
vmid mid 0 {vdd/2}
rload pad mid 50

* static data through the bench edge shapers
vmain main_source 0 {vdd}
xmain_edge main_source d_main vbench 0 bench_edge
vpost post_source 0 0
xpost_edge post_source d_post vbench 0 bench_edge
rtap tap 0 1k

* thermometer codes
* The up and down codes stand for the calibration logic's outputs. Each run
* holds base for 1 ns, then base + scale, and each leg's enable takes 200 ps
* to move.
vstep step 0 pwl(0 0 1n 0 1.2n 1)
vup_base up_base 0 40
vup_scale up_scale 0 20
vdown_base down_base 0 40
vdown_scale down_scale 0 20
bcode_up code_up 0 v = v(up_base) + v(up_scale)*v(step)
bcode_down code_down 0 v = v(down_base) + v(down_scale)*v(step)
bup0 up[0] 0 v = {vdd}*min(max(v(code_up) - 0, 0), 1)
bup1 up[1] 0 v = {vdd}*min(max(v(code_up) - 1, 0), 1)
bup2 up[2] 0 v = {vdd}*min(max(v(code_up) - 2, 0), 1)
bup3 up[3] 0 v = {vdd}*min(max(v(code_up) - 3, 0), 1)
bup4 up[4] 0 v = {vdd}*min(max(v(code_up) - 4, 0), 1)
bup5 up[5] 0 v = {vdd}*min(max(v(code_up) - 5, 0), 1)
bup6 up[6] 0 v = {vdd}*min(max(v(code_up) - 6, 0), 1)
bup7 up[7] 0 v = {vdd}*min(max(v(code_up) - 7, 0), 1)
bup8 up[8] 0 v = {vdd}*min(max(v(code_up) - 8, 0), 1)
bup9 up[9] 0 v = {vdd}*min(max(v(code_up) - 9, 0), 1)
bup10 up[10] 0 v = {vdd}*min(max(v(code_up) - 10, 0), 1)
bup11 up[11] 0 v = {vdd}*min(max(v(code_up) - 11, 0), 1)
bup12 up[12] 0 v = {vdd}*min(max(v(code_up) - 12, 0), 1)
bup13 up[13] 0 v = {vdd}*min(max(v(code_up) - 13, 0), 1)
bup14 up[14] 0 v = {vdd}*min(max(v(code_up) - 14, 0), 1)
bup15 up[15] 0 v = {vdd}*min(max(v(code_up) - 15, 0), 1)
bup16 up[16] 0 v = {vdd}*min(max(v(code_up) - 16, 0), 1)
bup17 up[17] 0 v = {vdd}*min(max(v(code_up) - 17, 0), 1)
bup18 up[18] 0 v = {vdd}*min(max(v(code_up) - 18, 0), 1)
bup19 up[19] 0 v = {vdd}*min(max(v(code_up) - 19, 0), 1)
bup20 up[20] 0 v = {vdd}*min(max(v(code_up) - 20, 0), 1)
bup21 up[21] 0 v = {vdd}*min(max(v(code_up) - 21, 0), 1)
bup22 up[22] 0 v = {vdd}*min(max(v(code_up) - 22, 0), 1)
bup23 up[23] 0 v = {vdd}*min(max(v(code_up) - 23, 0), 1)
bup24 up[24] 0 v = {vdd}*min(max(v(code_up) - 24, 0), 1)
bup25 up[25] 0 v = {vdd}*min(max(v(code_up) - 25, 0), 1)
bup26 up[26] 0 v = {vdd}*min(max(v(code_up) - 26, 0), 1)
bup27 up[27] 0 v = {vdd}*min(max(v(code_up) - 27, 0), 1)
bup28 up[28] 0 v = {vdd}*min(max(v(code_up) - 28, 0), 1)
bup29 up[29] 0 v = {vdd}*min(max(v(code_up) - 29, 0), 1)
bup30 up[30] 0 v = {vdd}*min(max(v(code_up) - 30, 0), 1)
bup31 up[31] 0 v = {vdd}*min(max(v(code_up) - 31, 0), 1)
bup32 up[32] 0 v = {vdd}*min(max(v(code_up) - 32, 0), 1)
bup33 up[33] 0 v = {vdd}*min(max(v(code_up) - 33, 0), 1)
bup34 up[34] 0 v = {vdd}*min(max(v(code_up) - 34, 0), 1)
bup35 up[35] 0 v = {vdd}*min(max(v(code_up) - 35, 0), 1)
bup36 up[36] 0 v = {vdd}*min(max(v(code_up) - 36, 0), 1)
bup37 up[37] 0 v = {vdd}*min(max(v(code_up) - 37, 0), 1)
bup38 up[38] 0 v = {vdd}*min(max(v(code_up) - 38, 0), 1)
bup39 up[39] 0 v = {vdd}*min(max(v(code_up) - 39, 0), 1)
bup40 up[40] 0 v = {vdd}*min(max(v(code_up) - 40, 0), 1)
bup41 up[41] 0 v = {vdd}*min(max(v(code_up) - 41, 0), 1)
bup42 up[42] 0 v = {vdd}*min(max(v(code_up) - 42, 0), 1)
bup43 up[43] 0 v = {vdd}*min(max(v(code_up) - 43, 0), 1)
bup44 up[44] 0 v = {vdd}*min(max(v(code_up) - 44, 0), 1)
bup45 up[45] 0 v = {vdd}*min(max(v(code_up) - 45, 0), 1)
bup46 up[46] 0 v = {vdd}*min(max(v(code_up) - 46, 0), 1)
bup47 up[47] 0 v = {vdd}*min(max(v(code_up) - 47, 0), 1)
bup48 up[48] 0 v = {vdd}*min(max(v(code_up) - 48, 0), 1)
bup49 up[49] 0 v = {vdd}*min(max(v(code_up) - 49, 0), 1)
bup50 up[50] 0 v = {vdd}*min(max(v(code_up) - 50, 0), 1)
bup51 up[51] 0 v = {vdd}*min(max(v(code_up) - 51, 0), 1)
bup52 up[52] 0 v = {vdd}*min(max(v(code_up) - 52, 0), 1)
bup53 up[53] 0 v = {vdd}*min(max(v(code_up) - 53, 0), 1)
bup54 up[54] 0 v = {vdd}*min(max(v(code_up) - 54, 0), 1)
bup55 up[55] 0 v = {vdd}*min(max(v(code_up) - 55, 0), 1)
bup56 up[56] 0 v = {vdd}*min(max(v(code_up) - 56, 0), 1)
bup57 up[57] 0 v = {vdd}*min(max(v(code_up) - 57, 0), 1)
bup58 up[58] 0 v = {vdd}*min(max(v(code_up) - 58, 0), 1)
bup59 up[59] 0 v = {vdd}*min(max(v(code_up) - 59, 0), 1)
bup60 up[60] 0 v = {vdd}*min(max(v(code_up) - 60, 0), 1)
bup61 up[61] 0 v = {vdd}*min(max(v(code_up) - 61, 0), 1)
bup62 up[62] 0 v = {vdd}*min(max(v(code_up) - 62, 0), 1)
bup63 up[63] 0 v = {vdd}*min(max(v(code_up) - 63, 0), 1)
bdown0 down[0] 0 v = {vdd}*min(max(v(code_down) - 0, 0), 1)
bdown1 down[1] 0 v = {vdd}*min(max(v(code_down) - 1, 0), 1)
bdown2 down[2] 0 v = {vdd}*min(max(v(code_down) - 2, 0), 1)
bdown3 down[3] 0 v = {vdd}*min(max(v(code_down) - 3, 0), 1)
bdown4 down[4] 0 v = {vdd}*min(max(v(code_down) - 4, 0), 1)
bdown5 down[5] 0 v = {vdd}*min(max(v(code_down) - 5, 0), 1)
bdown6 down[6] 0 v = {vdd}*min(max(v(code_down) - 6, 0), 1)
bdown7 down[7] 0 v = {vdd}*min(max(v(code_down) - 7, 0), 1)
bdown8 down[8] 0 v = {vdd}*min(max(v(code_down) - 8, 0), 1)
bdown9 down[9] 0 v = {vdd}*min(max(v(code_down) - 9, 0), 1)
bdown10 down[10] 0 v = {vdd}*min(max(v(code_down) - 10, 0), 1)
bdown11 down[11] 0 v = {vdd}*min(max(v(code_down) - 11, 0), 1)
bdown12 down[12] 0 v = {vdd}*min(max(v(code_down) - 12, 0), 1)
bdown13 down[13] 0 v = {vdd}*min(max(v(code_down) - 13, 0), 1)
bdown14 down[14] 0 v = {vdd}*min(max(v(code_down) - 14, 0), 1)
bdown15 down[15] 0 v = {vdd}*min(max(v(code_down) - 15, 0), 1)
bdown16 down[16] 0 v = {vdd}*min(max(v(code_down) - 16, 0), 1)
bdown17 down[17] 0 v = {vdd}*min(max(v(code_down) - 17, 0), 1)
bdown18 down[18] 0 v = {vdd}*min(max(v(code_down) - 18, 0), 1)
bdown19 down[19] 0 v = {vdd}*min(max(v(code_down) - 19, 0), 1)
bdown20 down[20] 0 v = {vdd}*min(max(v(code_down) - 20, 0), 1)
bdown21 down[21] 0 v = {vdd}*min(max(v(code_down) - 21, 0), 1)
bdown22 down[22] 0 v = {vdd}*min(max(v(code_down) - 22, 0), 1)
bdown23 down[23] 0 v = {vdd}*min(max(v(code_down) - 23, 0), 1)
bdown24 down[24] 0 v = {vdd}*min(max(v(code_down) - 24, 0), 1)
bdown25 down[25] 0 v = {vdd}*min(max(v(code_down) - 25, 0), 1)
bdown26 down[26] 0 v = {vdd}*min(max(v(code_down) - 26, 0), 1)
bdown27 down[27] 0 v = {vdd}*min(max(v(code_down) - 27, 0), 1)
bdown28 down[28] 0 v = {vdd}*min(max(v(code_down) - 28, 0), 1)
bdown29 down[29] 0 v = {vdd}*min(max(v(code_down) - 29, 0), 1)
bdown30 down[30] 0 v = {vdd}*min(max(v(code_down) - 30, 0), 1)
bdown31 down[31] 0 v = {vdd}*min(max(v(code_down) - 31, 0), 1)
bdown32 down[32] 0 v = {vdd}*min(max(v(code_down) - 32, 0), 1)
bdown33 down[33] 0 v = {vdd}*min(max(v(code_down) - 33, 0), 1)
bdown34 down[34] 0 v = {vdd}*min(max(v(code_down) - 34, 0), 1)
bdown35 down[35] 0 v = {vdd}*min(max(v(code_down) - 35, 0), 1)
bdown36 down[36] 0 v = {vdd}*min(max(v(code_down) - 36, 0), 1)
bdown37 down[37] 0 v = {vdd}*min(max(v(code_down) - 37, 0), 1)
bdown38 down[38] 0 v = {vdd}*min(max(v(code_down) - 38, 0), 1)
bdown39 down[39] 0 v = {vdd}*min(max(v(code_down) - 39, 0), 1)
bdown40 down[40] 0 v = {vdd}*min(max(v(code_down) - 40, 0), 1)
bdown41 down[41] 0 v = {vdd}*min(max(v(code_down) - 41, 0), 1)
bdown42 down[42] 0 v = {vdd}*min(max(v(code_down) - 42, 0), 1)
bdown43 down[43] 0 v = {vdd}*min(max(v(code_down) - 43, 0), 1)
bdown44 down[44] 0 v = {vdd}*min(max(v(code_down) - 44, 0), 1)
bdown45 down[45] 0 v = {vdd}*min(max(v(code_down) - 45, 0), 1)
bdown46 down[46] 0 v = {vdd}*min(max(v(code_down) - 46, 0), 1)
bdown47 down[47] 0 v = {vdd}*min(max(v(code_down) - 47, 0), 1)
bdown48 down[48] 0 v = {vdd}*min(max(v(code_down) - 48, 0), 1)
bdown49 down[49] 0 v = {vdd}*min(max(v(code_down) - 49, 0), 1)
bdown50 down[50] 0 v = {vdd}*min(max(v(code_down) - 50, 0), 1)
bdown51 down[51] 0 v = {vdd}*min(max(v(code_down) - 51, 0), 1)
bdown52 down[52] 0 v = {vdd}*min(max(v(code_down) - 52, 0), 1)
bdown53 down[53] 0 v = {vdd}*min(max(v(code_down) - 53, 0), 1)
bdown54 down[54] 0 v = {vdd}*min(max(v(code_down) - 54, 0), 1)
bdown55 down[55] 0 v = {vdd}*min(max(v(code_down) - 55, 0), 1)
bdown56 down[56] 0 v = {vdd}*min(max(v(code_down) - 56, 0), 1)
bdown57 down[57] 0 v = {vdd}*min(max(v(code_down) - 57, 0), 1)
bdown58 down[58] 0 v = {vdd}*min(max(v(code_down) - 58, 0), 1)
bdown59 down[59] 0 v = {vdd}*min(max(v(code_down) - 59, 0), 1)
bdown60 down[60] 0 v = {vdd}*min(max(v(code_down) - 60, 0), 1)
bdown61 down[61] 0 v = {vdd}*min(max(v(code_down) - 61, 0), 1)
bdown62 down[62] 0 v = {vdd}*min(max(v(code_down) - 62, 0), 1)
bdown63 down[63] 0 v = {vdd}*min(max(v(code_down) - 63, 0), 1)

xdriver d_main d_post
+ tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ up[63] up[62] up[61] up[60] up[59] up[58] up[57] up[56] up[55] up[54] up[53] up[52] up[51] up[50] up[49] up[48] up[47] up[46] up[45] up[44] up[43] up[42] up[41] up[40] up[39] up[38] up[37] up[36] up[35] up[34] up[33] up[32] up[31] up[30] up[29] up[28] up[27] up[26] up[25] up[24] up[23] up[22] up[21] up[20] up[19] up[18] up[17] up[16] up[15] up[14] up[13] up[12] up[11] up[10] up[9] up[8] up[7] up[6] up[5] up[4] up[3] up[2] up[1] up[0]
+ down[63] down[62] down[61] down[60] down[59] down[58] down[57] down[56] down[55] down[54] down[53] down[52] down[51] down[50] down[49] down[48] down[47] down[46] down[45] down[44] down[43] down[42] down[41] down[40] down[39] down[38] down[37] down[36] down[35] down[34] down[33] down[32] down[31] down[30] down[29] down[28] down[27] down[26] down[25] down[24] down[23] down[22] down[21] down[20] down[19] down[18] down[17] down[16] down[15] down[14] down[13] down[12] down[11] down[10] down[9] down[8] down[7] down[6] down[5] down[4] down[3] down[2] down[1] down[0]
+ pad supply 0 driver_side

* 1 Tohm from every node to ground (rshunt) gives the inner node of each
* tristate's off stream a path, so the operating points do not end in the
* false solution that ngspice's gmin stepping finds for the static tap select
* at ff (see benches/driver_bench.spice); it draws at most 1.9 pA a node.
.option klu bypass=1 rshunt=1e12

.control
set num_threads=1
* At -40 C the kit's NMOS of 0.84 um or wider at 0.15 um, on with no current,
* puts ngspice's DC Newton into a cycle, and every operating point fell back
* to gmin stepping. Each count is therefore held for a nanosecond of transient and the
* pad read at its end, 0.1 ns before the next step (samples 9 and 19 on the
* 0.1 ns grid). The first run at 40 and 60 legs gives a guess, and the
* following runs bracket 50 ohm between two adjacent counts. A count that is
* not bracketed in four runs prints nothing, and the missing figure fails.
save v(pad) v(supply)

* pull-up, data held high
set base = 40
set scale = 20
set found = 0
repeat 4
  if $found eq 0
    alter vup_base dc=$base
    alter vup_scale dc=$scale
    tran 0.1n 2n
    linearize v(pad) v(supply)
    let z_first = (v(supply)[9] - v(pad)[9])/((v(pad)[9] - v(supply)[9]/2)/50)
    let z_second = (v(supply)[19] - v(pad)[19])/((v(pad)[19] - v(supply)[19]/2)/50)
    let base_now = $base
    let scale_now = $scale
    let base_next = base_now
    let found_now = 0
    if scale_now gt 1
      * Conductance is near linear in the count, which gives the pair to bracket.
      let base_next = floor(base_now + scale_now*(1/50 - 1/z_first)/(1/z_second - 1/z_first))
    else
      if z_first le 50
        let base_next = base_now - 1
      else
        if z_second gt 50
          let base_next = base_now + 1
        else
          let legs_50_up = base_now + (z_first - 50)/(z_first - z_second)
          print legs_50_up
          let found_now = 1
        end
      end
    end
    set base = "$&base_next"
    set scale = 1
    set found = "$&found_now"
  end
end

alter vmain dc=0

* pull-down, data held low
set base = 40
set scale = 20
set found = 0
repeat 4
  if $found eq 0
    alter vdown_base dc=$base
    alter vdown_scale dc=$scale
    tran 0.1n 2n
    linearize v(pad) v(supply)
    let z_first = v(pad)[9]/((v(supply)[9]/2 - v(pad)[9])/50)
    let z_second = v(pad)[19]/((v(supply)[19]/2 - v(pad)[19])/50)
    let base_now = $base
    let scale_now = $scale
    let base_next = base_now
    let found_now = 0
    if scale_now gt 1
      * Conductance is near linear in the count, which gives the pair to bracket.
      let base_next = floor(base_now + scale_now*(1/50 - 1/z_first)/(1/z_second - 1/z_first))
    else
      if z_first le 50
        let base_next = base_now - 1
      else
        if z_second gt 50
          let base_next = base_now + 1
        else
          let legs_50_down = base_now + (z_first - 50)/(z_first - z_second)
          print legs_50_down
          let found_now = 1
        end
      end
    end
    set base = "$&base_next"
    set scale = 1
    set found = "$&found_now"
  end
end

.endc
.end
