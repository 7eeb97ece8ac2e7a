StrongARM samplers, NMOS and PMOS input: decisions at 125 MHz and 1 GHz, one-sided thresholds
.param vdd=1.8
.param vcm={vdd/2}
.csparam vdd_run={vdd}
.include $ROOT/benches/common/edges.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vhalf vhalf 0 {vcm}

* clocks, rising edges at (n + 1/2) T
vclk125 src125 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
xclk125 src125 clk125 vbench 0 bench_clock
vclk1g src1g 0 pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)
xclk1g src1g clk1g vbench 0 bench_clock

* input sequence, three decisions a level after two warm-up cycles:
* +200, -2, +2, -5, +5, -20, +20, -200 mV, each change half a period before its first edge
vsig125 sig125 0 pwl(0 {vcm+0.2} 40n {vcm+0.2} 40.02n {vcm-0.002} 64n {vcm-0.002}
+ 64.02n {vcm+0.002} 88n {vcm+0.002} 88.02n {vcm-0.005} 112n {vcm-0.005}
+ 112.02n {vcm+0.005} 136n {vcm+0.005} 136.02n {vcm-0.02} 160n {vcm-0.02}
+ 160.02n {vcm+0.02} 184n {vcm+0.02} 184.02n {vcm-0.2})
vsig1g sig1g 0 pwl(0 {vcm+0.2} 5n {vcm+0.2} 5.02n {vcm-0.002} 8n {vcm-0.002}
+ 8.02n {vcm+0.002} 11n {vcm+0.002} 11.02n {vcm-0.005} 14n {vcm-0.005}
+ 14.02n {vcm+0.005} 17n {vcm+0.005} 17.02n {vcm-0.02} 20n {vcm-0.02}
+ 20.02n {vcm+0.02} 23n {vcm+0.02} 23.02n {vcm-0.2})

* calibration use, 1 kohm on every input
* The four source impedances are kept equal, so kickback stays common mode.
* A bare 1 kohm signal source against 1 pF taps moved the threshold by 5 to 20 mV.
rinp125 sig125 inp125 1k
rinn125 vhalf inn125 1k
rrefp125 vhalf refp125 1k
rrefn125 vhalf refn125 1k
xsa125 inp125 inn125 refp125 refn125 clk125 outp125 outn125 vdd 0 strongarm
xloadp125 outp125 0 0 vdd vdd lp125 sky130_fd_sc_hd__inv_2
xloadn125 outn125 0 0 vdd vdd ln125 sky130_fd_sc_hd__inv_2

* scan use, same sources
rinp1g sig1g inp1g 1k
rinn1g vhalf inn1g 1k
rrefp1g vhalf refp1g 1k
rrefn1g vhalf refn1g 1k
xsa1g inp1g inn1g refp1g refn1g clk1g outp1g outn1g vdd 0 strongarm
xloadp1g outp1g 0 0 vdd vdd lp1g sky130_fd_sc_hd__inv_2
xloadn1g outn1g 0 0 vdd vdd ln1g sky130_fd_sc_hd__inv_2

* one-sided reference as the scan sampler uses it: the signal pair sees inp
* against the middle and the reference pair one tap against the same middle.
* inp ramps from 10 mV below the tap to 10 mV above at about 0.9 mV a decision.
* A flip outside the ramp fails its measure, and with it the run.
vramp100 sr100 0 pwl(0 {vcm+0.09} 5n {vcm+0.09} 27.5n {vcm+0.11})
vtap100 st100 0 {vcm+0.1}
rinp100 sr100 inp100 1k
rinn100 vhalf inn100 1k
rrefp100 st100 refp100 1k
rrefn100 vhalf refn100 1k
xsa100 inp100 inn100 refp100 refn100 clk1g outp100 outn100 vdd 0 strongarm
vramp200 sr200 0 pwl(0 {vcm+0.19} 5n {vcm+0.19} 27.5n {vcm+0.21})
vtap200 st200 0 {vcm+0.2}
rinp200 sr200 inp200 1k
rinn200 vhalf inn200 1k
rrefp200 st200 refp200 1k
rrefn200 vhalf refn200 1k
xsa200 inp200 inn200 refp200 refn200 clk1g outp200 outn200 vdd 0 strongarm

* PMOS-input sampler, clocked on the inverted clock: the same decisions at 1 GHz,
* and the one-sided threshold at -100 mV and -200 mV
vclk1gb src1gb 0 pulse({vdd} 0 0.5n 30p 30p 0.47n 1n)
xclk1gb src1gb clk1g_b vbench 0 bench_clock
rinpp sig1g inpp 1k
rinnp vhalf innp 1k
rrefpp vhalf refpp 1k
rrefnp vhalf refnp 1k
xsap inpp innp refpp refnp clk1g_b outpp outnp vdd 0 strongarm_pmos
xloadpp outpp 0 0 vdd vdd lpp sky130_fd_sc_hd__inv_2
xloadnp outnp 0 0 vdd vdd lnp sky130_fd_sc_hd__inv_2
vrampm100 srm100 0 pwl(0 {vcm-0.11} 5n {vcm-0.11} 27.5n {vcm-0.09})
vtapm100 stm100 0 {vcm-0.1}
rinpm100 srm100 inpm100 1k
rinnm100 vhalf innm100 1k
rrefpm100 stm100 refpm100 1k
rrefnm100 vhalf refnm100 1k
xsam100 inpm100 innm100 refpm100 refnm100 clk1g_b outpm100 outnm100 vdd 0 strongarm_pmos
vrampm200 srm200 0 pwl(0 {vcm-0.21} 5n {vcm-0.21} 27.5n {vcm-0.19})
vtapm200 stm200 0 {vcm-0.2}
rinpm200 srm200 inpm200 1k
rinnm200 vhalf innm200 1k
rrefpm200 stm200 refpm200 1k
rrefnm200 vhalf refnm200 1k
xsam200 inpm200 innm200 refpm200 refnm200 clk1g_b outpm200 outnm200 vdd 0 strongarm_pmos

.control
set num_threads=1

* The 1 GHz decisions and the threshold ramps take the first 28 ns. The 1 GHz
* clocks are then stopped, so the 125 MHz run to 212 ns is not held to their
* edges and may take steps up to 100 ps between its own.
tran 20p 28n
meas tran clk1g_2mv when v(clk1g)=v(vhalf) rise=1 td=5.2n
meas tran out1g_2mv when v(outp1g)=v(outn1g) cross=1 td=5.2n
meas tran clk1g_200mv when v(clk1g)=v(vhalf) rise=1 td=23.2n
meas tran out1g_200mv when v(outp1g)=v(outn1g) cross=1 td=23.2n
meas tran flip100 when v(outp100)=v(outn100) cross=last td=5n
meas tran flip200 when v(outp200)=v(outn200) cross=last td=5n
meas tran flipm100 when v(outpm100)=v(outnm100) cross=last td=5n
meas tran flipm200 when v(outpm200)=v(outnm200) cross=last td=5n
meas tran clk1g_p when v(clk1g_b)=v(vhalf) fall=1 td=5.2n
meas tran out1g_p when v(outpp)=v(outnp) cross=1 td=5.2n
let clk_to_out_1g_ps = (out1g_2mv - clk1g_2mv)*1e12
let clk_to_out_200mv_1g_ps = (out1g_200mv - clk1g_200mv)*1e12
let clk_to_out_1g_pmos_ps = (out1g_p - clk1g_p)*1e12
let threshold_100mv_mv = ((flip100 - 5n)/22.5n*0.02 + 0.09)*1e3
let threshold_200mv_mv = ((flip200 - 5n)/22.5n*0.02 + 0.19)*1e3
let threshold_m100mv_mv = ((flipm100 - 5n)/22.5n*0.02 - 0.11)*1e3
let threshold_m200mv_mv = ((flipm200 - 5n)/22.5n*0.02 - 0.21)*1e3
print clk_to_out_1g_ps clk_to_out_200mv_1g_ps clk_to_out_1g_pmos_ps
print threshold_100mv_mv threshold_200mv_mv threshold_m100mv_mv threshold_m200mv_mv

* sample each decision at 0.9 T after its edge
linearize v(outp1g) v(outn1g) v(inn1g) v(inp1g) v(outpp) v(outnp)

* kickback on quiet inputs, peak to peak while the input holds
let window1g = v(inn1g)[110,245]
let window_signal = v(inp1g)[110,245]
let kickback_1g_mv = (vecmax(window1g) - vecmin(window1g))*1e3
let kickback_signal_1g_mv = (vecmax(window_signal) - vecmin(window_signal))*1e3
print kickback_1g_mv kickback_signal_1g_mv
let half = vdd_run/2
let count = 24
let errors1g = 0
let errors1g_pmos = 0
let n = 0
while n < count
  let level = floor(n/3)
  let expect = 1 - 2*(level - 2*floor(level/2))
  let i1g = floor(((n + 2.5)*1e-9 + 0.9*1e-9)/20e-12 + 0.5)
  let d1g = (v(outp1g)[$&i1g] - v(outn1g)[$&i1g])*expect
  if d1g < half
    let errors1g = errors1g + 1
  end
  let d1g_pmos = (v(outpp)[$&i1g] - v(outnp)[$&i1g])*expect
  if d1g_pmos < half
    let errors1g_pmos = errors1g_pmos + 1
  end
  let n = n + 1
end
echo "decisions_1g = $&count"
echo "errors_1g = $&errors1g"
echo "errors_1g_pmos = $&errors1g_pmos"

* 125 MHz run, with the 1 GHz samplers held in reset
let low = 0
let high = vdd_run
alter @vclk1g[pulse] = [ $&low $&low 0.5n 30p 30p 0.47n 1n ]
alter @vclk1gb[pulse] = [ $&high $&high 0.5n 30p 30p 0.47n 1n ]
tran 20p 212n 0 100p
meas tran clk125_2mv when v(clk125)=v(vhalf) rise=1 td=43.5n
meas tran out125_2mv when v(outp125)=v(outn125) cross=1 td=43.5n
meas tran clk125_200mv when v(clk125)=v(vhalf) rise=1 td=187.5n
meas tran out125_200mv when v(outp125)=v(outn125) cross=1 td=187.5n
let clk_to_out_125m_ps = (out125_2mv - clk125_2mv)*1e12
let clk_to_out_200mv_125m_ps = (out125_200mv - clk125_200mv)*1e12
print clk_to_out_125m_ps clk_to_out_200mv_125m_ps
linearize v(outp125) v(outn125) v(inn125)
let window125 = v(inn125)[800,1950]
let kickback_125m_mv = (vecmax(window125) - vecmin(window125))*1e3
print kickback_125m_mv
let half = vdd_run/2
let count = 24
let errors125 = 0
let n = 0
while n < count
  let level = floor(n/3)
  let expect = 1 - 2*(level - 2*floor(level/2))
  let i125 = floor(((n + 2.5)*8e-9 + 0.9*8e-9)/20e-12 + 0.5)
  let d125 = (v(outp125)[$&i125] - v(outn125)[$&i125])*expect
  if d125 < half
    let errors125 = errors125 + 1
  end
  let n = n + 1
end
echo "decisions_125m = $&count"
echo "errors_125m = $&errors125"
rusage all
.endc
.end
