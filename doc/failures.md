# Design failures

Each entry is a failure met while building the slice, with its cause and the fix.

## Icarus comparisons in the co-simulation deck wrote a file

The first co-simulation deck compared vectors with `>` in its control section, which ngspice's command language takes as output redirection. The run wrote an empty file and reported no errors, so its count meant nothing. The deck now compares with `gt` and `lt` only.

## Sampler kickback charged the ladder's hold capacitors

With the hold capacitors straight on `ref_p`, `ref_n` and `mid`, the StrongARM's kickback charged them by different amounts, because the reference pair and the signal pair see different source impedances. A scan offset of −47.5 mV trimmed only to −13.5 mV. Each capacitor now sits behind an always-on switch of the same size as the sense mux's pad switch, so all three sampler inputs see matched impedances, and the residual after trim is −1.6 mV at typical (ladder and sense mux benches, no mismatch).

## Scan threshold was compressed away from code 0

The signal pair of the sampler balanced at a common mode half a threshold away from the reference pair's, so the two pairs' transconductances differed, and the flip came at 0.81 of the ladder threshold at 100 mV and 0.70 at 200 mV (StrongARM bench at typical). A wider tail or shorter input devices moved this by a few percent only. The reference is now one-sided: the reference pair sees one ladder tap against the same middle as the pad, so both pairs carry the same two voltages at the flip. The StrongARM bench now gives 100.95 and 200.93 mV at 100 and 200 mV at typical.

## A supply node named vdd lost its supply on long instance lines

The driver side and the replica have instance lines of over a hundred nodes. On such a line ngspice read the node `vdd` as the parameter `vdd`, so every leg was left unpowered. The lane and the benches connect the slice supply through a node of another name (`supply`), and both subcircuit files carry a warning.

## First serializer stage raced the byte launch

With the 8:4 stage on the rising edge of clk250, the latch of the late input closed while the logic was launching the next byte, giving 7 errors with the clock 82 ps late and 35 with it 68 ps early (serializer bench at typical, run by hand). The 8:4 stage now runs on the inverted clk250, so the late bits are taken at the falling edge, half a cycle from the launch.

## Mux edges depended on the bit sent two bits earlier

With the clock transistor next to the output in the mux2_latch stacks, the charge left on the inner node moved edges by about 10 ps with the earlier data. The data transistor now sits next to the output and the clock transistor at the rail, and the crossing spread fell from 18 ps to 6 ps (serializer bench at typical, run by hand).

## The first transistor lane ran at a quarter of a nanosecond a minute

The first whole lane would have taken hours for 130 ns. Five causes were found by running cut-down copies of the deck for a few nanoseconds each:
- ngspice kept every node of the lane at every step, which took 7 GB and pushed parallel runs out of memory. The deck now saves only the vectors that are measured.
- The sparse solver was in use. The deck asks for KLU.
- ngspice cuts trtol from 7 to 1 once a deck holds XSPICE devices, which cut the time step through the whole analog lane. The lane's start-up file sets it back, since the bridges only carry the logic's clock and bytes.
- The replica's units were stacks of sixteen leg devices, nearly 4,000 transistors and 3,000 resistors that sit still in a run but are evaluated at every step. Each unit is now one scaled transistor and one lengthened resistor, and the deck turns on device bypass. The code search on the replica went from 9 CPU minutes to 26 s.
- The operating point of the lane with all its latches did not converge by gmin or source stepping. The run now starts from zero with the supplies ramping over 1 ns.

## The decimator lost every kept 1 at the slow corner

At the slow corner the decode that picks every eighth decision settles 0.44 ns after the rising edge of `clk_s`, and the hold register's master latch closed on the falling edge, about 0.67 ns after it. A 1 reached only 0.86 V at a 1.71 V supply before the latch closed and was pulled back to 0, so the held bit stuck at 0 and 11 of 24 kept decisions were wrong (decimator bench, ss). The hold register is now a rising-edge flop that takes the decision at the next rising edge, which the StrongARM allows since its SR latch holds each decision until the next one resolves. The bench's decisions now change 0.6 ns after each edge, as the sampler's do at the slow corner.

## The StrongARM missed decisions at 1 GHz at the slow corner

After a small input changed sign, the output latch had not reached full swing when the bench read it, and 3 of 24 decisions at 1 GHz were wrong at the slow corner. The regeneration pair at 2 um mostly loaded its own nodes. At 1 um, with the precharge devices at 0.6 um, the worst time to half swing fell from 775 to 690 ps after the clock edge and all decisions were right at every corner (StrongARM bench). The margin at the slow corner is about 25 ps at the bench's read time, which is thin.

## The lane's first far-end comparison included preamble bits

The first transistor lane compared 128 far-end bits from a fixed time, and at typical three zero bits of the preamble fell inside that window, so the count was 3 and the eye read as closed. The lane bench now finds the start of the PRBS7 sequence on the pad and on the far-end waveforms, skips its first eight bits and compares the next 128, so the window follows the lane's latency at every corner.

## The scan sampler fired on the pad's transitions

With phase code 8 the sampler's clock rose 0.45 UI from the middle of a pad bit at typical, and 39 of 69 decisions were wrong. Code 4 puts the edge within 0.2 UI of the middle at all three corners, found from the pad waveforms of the first runs. Finding the code is the scan controller's work once the logic lands.

## The scan sampler's output stayed high in the lane

In the first lane, at all three corners, the scan sampler on `pad_p` answered 1 at every decision, so 32 of 69 decisions disagreed with the bits sent at typical. The lane starts from zero with its supplies ramping (it finds no operating point), and the ladder's hold capacitors charge through the string with hundreds of nanoseconds of settling, so during the 98 ns run the ladder middle and taps sat at 0.1 to 0.3 V, below every level of `pad_p`. The string's own capacitance, about 4 fF a node, is comparable, so the string needs starting levels too. The lane now starts every string node at its level, solved from the ladder's netlist as a fraction of VDD, and the hold nodes, references and middle at VDD/2. On the first lane's blocks this gave 0 of 69 wrong at typical, with the ladder middle at 0.934 V during the scan (lane run by hand).

## The serializer's 4:2 outputs arrived just before the last stage used them

The 500 MHz clock went through two three-stage clock buffers and the 1 GHz clock through one, so at the slow corner `even` changed only 65 ps before the clk1g falling edge that shows it. The last mux's edges then moved with the data, and q's crossings spread 15 to 30 ps about the bit grid at ss. The local 500 MHz pair now comes from a one-stage splitter, and the spread is 6.1 ps at ss (serializer bench).

## Matched last-stage muxes still skewed q and q_b by 10 to 18 ps

With a matched pair of last muxes, the skew at each transition is the mux's rise-minus-fall delay, which runs from -24 ps at ff to +20 ps at ss through its legs, and an output inverter took out only a quarter of it. A weak cross-coupled inverter pair on q and q_b, with the q driver's pfet at 3.8 um, holds the skew to 2.4 ps at every corner (serializer bench).

## The serializer bench's first edge after a zero flush was an outlier

With two zero bytes before the sequence, the first transition at ss sat 10 ps away from the rest, a history that no PRBS7 pattern has. The bench now sends the last two bytes of the period first.

## The leg's two taps were unequal by 8 to 11 ps once the post inverter left

With the post inversion moved to the serializer, the main gate's select devices were held one by the bench's stiff `tap` line and one by a small in-leg inverter, and the post gate the other way round, so the data edge kicked them differently (post rise 10.6 ps slower on side N at typical). Both select polarities now come from equal in-leg inverters, and the tap delay is within 0.3 ps of the main path's at every corner (driver bench).

## DC operating points of the driver cycle at -40 C

At -20 and -40 C, on the tt and ff models, an nfet_01v8 at L = 0.15 um and W of 0.84 um or more, fully on with no drain current, sends ngspice's DC Newton iteration into a cycle, and every operating point of a driver side fell back to gmin stepping, about 9 s a point. The driver benches therefore read settled levels from transients.

## Scan decisions after a phase step still carried the old phase

After a decimator restart, decisions still came from the old phase for the length of the sampler-to-logic pipeline, so the latency search lost most phase codes (logic bench on the model). The scan controller now discards 8 words after every restart or tap change.

## Every phase code looked open

With a clean pad edge, a phase between two bits still matched the word history at some other bit, and the eye width read 15 of 16 codes. The width now counts only phase codes that keep the same bit of the word (logic bench).

## The checker's loss-of-lock sum wrapped

The 5-bit window sum of the PRBS checker wrapped at 32, so a slip never dropped lock. A unit test of the checker found it, and the sum is now 6 bits.

## Background votes went to the wrong branch

Crediting each calibration decision to the branch driven one word earlier sent pull-down decisions to the pull-up, which walked 16 units and froze. The comparator's decision reaches the logic two words after its branch is selected, and the votes are now credited two words back (logic bench on the model).

## The model's drift ramp first ran without de-emphasis

The drift bench wrote DEEMPHASIS while the logic's reset synchroniser still held the register block, so k stayed 0, and the model counted 34,598 far-end PRBS31 errors in 1,056,784 bits at tt. The worst PRBS31 eye of this channel is closed without the post tap. The bench now waits four word clocks after reset before writing and prints DEEMPHASIS as read back.

## The model's scan sampler took the wrong bit

The first model anchored its scan sampler to its own word count, which starts at the first byte it takes. When that byte was the second of a word, phase codes 0 to 7 took bit 8 of the word instead of bit 0. The sampler now anchors to each word's first bit as the word clock marks it, and a test checks bit 0, bit 1 and the `pad_n` complement.

## The lane pattern's framing found the second PRBS7 period

On the model's 300 UI waveform, phases near the crossing missed the head of the first PRBS7 period and found it again 127 UI later, so the averaged start fell late and the eye read closed (65 of 128 errors). The model now keeps only finds within one UI of the earliest. The transistor lane's framing has the same form and is safe while its run ends before the second period.

## Calibration decisions read early were not final near balance

Read 1.2 ns after the 125 MHz clock, one mismatch sample's residual offset read 4.01 mV, and 1.27 mV when read at 3.5 ns. The calibration bench now reads each decision just before the clock falls, and counts decisions whose regeneration pair has not split or disagrees with the latch (none in any run since).

## The comparator null does not carry over fully to the search

After the bring-up null, the comparator's trip in the search configuration is up to 5.3 mV away at ss and -40 C (calibration bench), against the plan's 3 mV, which is about 1.2% of impedance. Capacitance on the comparator's inputs moved it by under 0.3 mV, so the source impedances are not the cause. The cause was later found in the time step (next entries).

## The PMOS-input sampler never evaluated

With regular pfet_01v8 inputs of 4/0.5 um, the input threshold was 0.95 V against 0.85 V of gate drive at the ladder middle, so the drains stayed at ground, every decision read 0 and the trim ran past -12 codes (sampler bench at typical). The inputs are now pfet_01v8_lvt.

## The sampler trim saw a different kickback from the scan

The first one-sided version tied the sense mux's trim input to the sampler-side middle through a large switch, while the tap carried one gate, so during a decision `sig` sat 27 to 33 mV above `ref` and the NMOS sampler trimmed to code 3 with no mismatch. The sense mux now takes the middle from the ladder's centre capacitor through a switch equal to the pad switches, two dummy switches sit on `ref`, and the centre capacitor is three times the tap's. The NMOS sampler then trims to code 0 with 1.0 mV left.

## The samplers are too slow at the slow corner

At 1.71 V and 125 C the sampler's input common mode dips about 90 mV at evaluation, and decisions near zero do not finish within the 0.5 ns half cycle. In the threshold scan this showed as a +6.7 mV offset at zero against -2 to -3.5 mV at the other codes. Doubling the NMOS sampler's tail brought the tracking error from 1.81 to 0.56 half steps, still over half a step, and the PMOS sampler's latch does not regenerate in time at all (8 of 24 wrong at 1 GHz in the StrongARM bench). A faster regeneration or a preamplifier is needed.

The PMOS sampler's latch pair on the outputs is now a low-threshold nfet of 1 um, which starts regenerating sooner from outputs that start at ground (a wider standard pair gave 2 to 6 errors), and its input pair is at the kit's shortest length for that device, 0.35 um. Its clock-to-out for 2 mV at ss fell from 630 to 530 ps (StrongARM bench by hand), with 0 errors at 1 GHz at every corner (clean-clone run of commit 3893e20). The NMOS StrongARM's input pair went from 0.5 to 0.25 um long, which took the slow-corner threshold error from 0.94 (threshold bench by hand) to 0.19 half steps (clean-clone run of commit 3893e20). That cell is also the calibration comparator, whose rows were run again on it.

## A false operating point at the fast corner voided the threshold scan

At ff and -40 C, gmin stepping ended on an operating point with the ladder middle 39 mV low, so the flip search at code 16 found no flip and printed its 1 V marker. The threshold and sampler decks now use source stepping alone (gminsteps=0), and the samplers' decision latches start at 0, since from the operating point they sat at their balance point. The fast corner then reads 0.38 half steps (clean-clone run of commit 3893e20).

## A 40 ps step cap moved the far-end eye

To cut the lane's cost the step cap was raised from 5 to 40 ps, and the far-end eye read 302.6 mVppd and 0.734 UI instead of 323.3 and 0.691, with bits and energy unchanged. The channel's 20 ps sections need steps of 10 ps or less, since the trapezoidal rule smears their edges beyond that (the channel alone: 88.6 mV at 10 ps against 89.6 at 5 ps, 80.4 at 40 ps). The cap is now 10 ps.

## Lanes ran out of memory beside other benches

A lane run holds about 4.8 GB, about 1 MB for each kit transistor instance, and a run with two driver sides about 2.2 GB. With eight runs at once, three lanes and the driver and model runs passed the machine's 24 GB and the kernel killed lanes. The sign-off now runs six at once, with the lanes first and the heavy block runs last.

## The lane compared the scan decisions with the bit before the one sampled

With the new sampler level in the lane, the scan figure read 31, 29 and 31 of 69 wrong at tt, ss and ff in the clean-clone sign-off run, while the same decisions match the PRBS7 bit one UI later with none wrong at any corner (the run's waveforms read again). The sampler level gates its clock through a NAND and an inverter, so its StrongARM samples well after `clk_s` rises, and at phase code 4, where `clk_s` already rises 0.17 to 0.42 UI after the middle of a pad bit, that puts the sampling instant into the next bit. The sampler itself decides correctly. The lane is to sample at the eye centre that the scan controller finds and to compare each decision with the bit at the sampler's own clock.

The lane now stops 26 ns in, finds the pad's first rising crossing and the edge of the sampler's own clock (`xsampler.clk_n`) behind a phase code 4 edge, and moves the phase mux to the code whose sampling instant falls nearest the middle of a pad bit, with the gate and select sequence that the scan controller uses. The script makes the same choice again from the saved waveforms and fails if the two differ. Each decision is compared with the pad bit whose slot holds the `clk_n` edge, and the lane reads 0 of 63 wrong at every corner (clean-clone run of commit 3893e20), against 30 to 33 wrong for the neighbouring bits (lane bench by hand). The delay from the phase source to `clk_n` is 0.59 ns at tt, 0.78 at ss and 0.45 at ff, so the chosen codes are 0, 0 and 7.

## The code step missed the word boundary at the slow corner

The lane placed its background code step at a fixed time found on the typical lane, so at ss, with its longer latency, the step reached the pad at bit 15 of a word rather than on the boundary. The deck now takes the time from the pad's first crossing in the same run, and the script reads where the stepping enable crossed and fails unless it lands at bit 0 of word 4. It lands 3.6, 28.1 and 8.8 ps after the boundary at tt, ss and ff (clean-clone run of commit 3893e20).

## Clocks without breakpoints cost more a step

Every corner of a pulse source is a breakpoint, after which ngspice cuts the step and grows it back, and the lane's bench clocks put about 1,500 of them into the run. Sine sources squared by a tanh and the bench shapers removed them, which cut the time points by a fifth but raised the iterations a point, so the clock change alone saved nothing. Only with vntol 1e-4 and abstol 1e-9 beside it did the iterations fall, from 81,416 (clean-clone run of commit 7df8572) to 36,968 at tt. Each iteration then costs about 50 ms against 41 ms before, since at full 10 ps steps fewer devices are bypassed, and the lane's ngspice run takes 1,838 CPU s at tt (clean-clone run of commit 3893e20), still over 30 minutes. The point and iteration counts before and after the clock change come from 16 ns cuts of the deck run by hand.

## The calibration comparator's null residual came from the time step

After the bring-up null, the comparator's trip in the search configuration read -5.3 mV at ss and -40 C, against the plan's 3 mV. Bisecting the trip with a probe source at the sampler input showed it moving with the truncation tolerance alone, in opposite directions in the null and search configurations (-1.73 and +1.67 mV at the default trtol of 7, both within 0.14 mV of zero at trtol 3 or below). The decision transients of the calibration bench now run at trtol 3, and the residual after the null is 1.6 to 2.2 mV at every corner and both temperatures (clean-clone run of commit 3893e20), which is the trim step left by keeping the first code past the flip.

## The calibration bench searched differently from the logic

The bench started the pull-up search at code 48 and the pull-down at the pull-up's code, and kept the code of the first reversal. The logic starts both at code 32 and stops at the fourth reversal, which without noise leaves the code before the first reversal. The bench now finds the flip with a few decisions near a predicted code and maps it to the logic's result, The tests check that mapping against a line-by-line copy of the logic's walk, and a Verilator run of the logic's calibration testbench ended on the same codes for two parameter sets. The pull-down code came out one unit lower at tt and ss at -40 C, about 1 ohm higher (calibration bench by hand at each corner).

## The driver bench read de-emphasis low at the slow corner

The first driver bench swept N in its outer loop, so between one N and the next the post tap jumped from its largest d back to 0 and switched 11 to 20 legs at once. At ss the full level had not settled 0.6 ns later, and the bench read 6.50 dB where a slow sweep of the same states gives 6.67 dB. The states now run in a snake order (d up for one N, down for the next), so every step moves exactly one leg, and the codes come from clipped ramps that set no simulator breakpoints. All three corners then read 6.67 dB (clean-clone run of commit 3893e20), and the bench takes 9 to 12 CPU minutes a corner instead of 17 to 24 (driver bench by hand at each corner).

## Crossed corners: the samplers in the cold at the slow corner

At ss transistors, -40 C and 1.71 V the NMOS-input StrongARM read 5 of 24 decisions wrong at 1 GHz and the PMOS-input one 6 of 24. A small decision right after a large one of the other sign is not resolved before the clock returns, so the SR latch keeps the old decision. The PMOS cell's regeneration pair had too little gate drive in the cold (a dead band of about 11 mV at 1 GHz), and a low-threshold pair of 2/0.35 um brought it to 0 of 24 with a 625 ps decision (crossed-corner script, StrongARM bench). For the NMOS cell, inputs of 6/0.15 um with a 12 um tail met the row but pushed the scan threshold's span-end error to 0.56 half steps at ss (threshold bench at ss), since the larger pair kicks back harder into the ladder and the sense mux, whose source impedances differ. That change was reverted, and the NMOS row in the cold stays open.

## The sense mux had a dead zone at mid-rail

The sense mux's transmission gates were nearly off near VDD/2 at ss and -40 C, about 40 kohm, which gave 0.15 GHz at 0.855 V. The bench measured only at VDD/2 + 0.3 V, and that hid the dead zone at every corner: at mid-rail the bandwidth was 1.41 GHz at tt and 1.18 GHz at ss. Each path is now one native NMOS of 2/0.5 um, whose threshold of -0.18 to +0.02 V lets it conduct over the whole pad range, and the bench takes the worst of three pad levels: 2.82 GHz at ss and 4.84 GHz at ss and -40 C, with 23 to 26 fF on the selected pad instead of 30 to 34 fF (sense mux bench at each corner and the crossed-corner script).

## A native switch leaks with a terminal near ground

With its gate at VSS a native switch is off only while both terminals stay above about 0.5 V. The ladder bench grounded its pads through 25 ohm, and the idle middle path then pulled the ladder centre 419 mV low. The benches now hold idle pads at VDD/2, the idle driver's level, and the sense mux schematic states the requirement. At 0.4 V across an idle switch the leakage is 1.7 nA at tt and 0.33 uA at ff and 125 C (one-switch runs by hand).

## Crossed corners: serializer skew at the fast corner, hot and at low supply

At ff transistors, 125 C and 1.71 V the q to q_b skew read 4.53 ps against 3, with rising edges leading by about 4.3 ps. The cross pair's PMOS of 2.8 um had been set to help the rising edge at ff, 1.89 V and -40 C, and at low supply and high temperature it helped too much. At 2.2 um the error is split between that crossing and ss, and the skew is 0.19 to 2.06 ps at every locked and crossed corner (serializer bench with signoff sim at each corner and the crossed-corner script).

## Serializer jitter at the slow corner (open)

At ss the q crossings spread 6.1 ps about the bit grid against the 5 ps of the jitter budget. The bits shown on the falling edge of clk1g came early and carried 4.5 ps of history, because the 4:2 output reaches the last mux only about 90 ps before that edge and the early leg's inner node is left at a level that depends on when the new bit arrived. Clock devices 3% narrower in the early leg put those edges back on the grid but left 6.61 ps, an 18% cut moved them 21 ps late, and moving the splitters ahead of the 4:2 stage gave 7.56 ps (serializer bench by hand at ss). A last stage with no floating inner node is needed.

## Crossed corners: the model's pulse run found a false operating point

At ff transistors with resistors and capacitors high, the model bench's pulse run reached its operating point by gmin stepping with the bench edge shapers near mid-rail, 0.99 A through both sides and both pads at 0.94 V, so the bench read a channel of 91 Mohm. The pulse deck now uses source stepping, and the bench fails unless the pads and the far end hold within 1 mV over the 1 ns before the bit. When the reference-load run was moved into the same ngspice session, the channel cut off by its 1e12 ohm links floated and its operating point fell into ngspice's slow transient fallback, so a load that is cut off is now parked on 50 ohm to ground. The model bench meets its rows at all four crossings.

## The model's offset run read too early or too late

The model now takes the comparators' offsets from a short run at the bench's corner. With the sampler clock running free, a read at 2.0 ns came before the NMOS sampler's output at ss and -40 C, and a read at 2.2 ns fell after a third edge at ff, so every decision read 0 (offset run by hand at ss and -40 C and at ff). The clock now runs two cycles and stops, and the second decision is read at 2.2 ns as in the sampler bench. The pads also had to sit at VDD/2 through 25 ohm, since a deselected pad at 0 V pulled the sampler input through the native switch.

## The lane's phase change left the phase mux open

In the lane, after the scan gate rose on the new phase code, clk_s gave one pulse at 28.5 ns, skipped the edge at 29.5 ns and ran from 30.5 ns at tt and ss. The lane moved the select 1 ns after the gate fell and stopped the old phase after one falling edge, but the mux's gate synchronizer needs two falling edges of the running phase to close, so the new phase's first pulse passed on the stale enable. The gate now falls 3 ns before the select and the old phase runs until the select moves, as in the phase mux bench, and that bench counts a stale pulse or a missed edge after every restart as a runt (a copy of it with the lane's old timing reads 57 restart faults at tt). In the lane clk_s now stops after the old phase's last pulse near 25.7 ns and rises every nanosecond from 30.6 to 30.9 ns on, with no stale pulse, at tt, ss and ff (lane bench by hand at each corner).

## Predriver nfet on a model bin edge

The predriver's second-stage nfet, 7 um in two fingers, ran under the sign-off's start-up file in the kit's 3 to 5 um bin, since that file bins on the width of a finger. Plain ngspice bins on the total width, which put the device on the top edge of the 5 to 7 um bin, whose Pclm is -0.114 at ff, and its model check stopped the run. The nfet is now 7.2 um in two fingers, in the same bin under the sign-off and in a sound one in plain ngspice, and the stage's delays moved by 0.5 to 1.4 ps (one-cell bench by hand at each corner).

## The model's sampler offsets came from stale ladder switches

The model's offset run put the scan samplers' nominal decision points at +18.5 and -26.5 mV at tt, where the sampler bench's nominal trim finds about 0.4 mV. The offset run's copy of the ladder's output side still had transmission gates to mid and ref, while the ladder cell now has native NMOS switches there, with two dummies on ref that match the sense mux's path to sig. The unmatched paths took about 20 mV of different kickback at the decision. With the cell's switches the offset run gives 0.5 mV or less at every corner, and the ladder cell itself gives +0.3 and -0.2 mV at tt (copies of the offset run by hand). The offset deck now cuts the ladder's output side from the cell's own netlist, and its nominal points sit within 0.5 mV at every corner (model bench at tt, ss and ff by signoff sim).

## The threshold bench's operating points at ff started from a failed source stepping

With the native-switch sense mux, source stepping fails at ff and -40 C on every run of the threshold bench, and the transient operating point that follows starts from where it stopped. It leaves the ladder taps up to 0.45 mV off their DC levels and moves the upper sampler's trim by one code, and each run costs about 10 CPU s more. On copies of the bench, nodesets of the ladder's hold, ref and sig nodes at each run's levels with rshunt 1e14 let source stepping converge in 33 of 34 runs, put the taps within 1 uV of the ideal ladder and moved the figure by 0.0013 half steps (copies by hand at each corner). The bench now runs with srcsteps=0, so every ff run goes straight to the transient operating point, which leaves the held taps within 0.05 mV of the ladder's ratio (threshold bench at ff by signoff sim, listed as threshold_operating_point).


## A ladder tap that jumped across the ladder kept moving for microseconds

With the scan controller's waits first sized by the hold's time constant alone, the tap jumped straight from one end of a column to the other. After a jump from index 0 to the middle the held tap overshot by 1.2 mV at tt and came back over about 6 us (0.19 half steps left at the end of a 2.88 us wait, ladder bench at tt with the tap bits stepped at once). The tail outlasts the hold's own settling by far, and it was gone when the same move walked one code a word (0.0012 half steps left at the end of the same wait), so we take it to come from the mux's deselected inner nodes, which keep the voltage of the taps they last carried and leak into the selected path. The controller's tap now walks one code a word and its waits start when the tap arrives.

## The clipped scan case missed on the model's typical parameters

The logic bench now runs its second pass on parameters from its own block runs at typical, with each offset's mismatch term taken from eight seeded samples. There the PMOS sampler's offset is +32.5 mV and the bring-up trim lands at +6 half steps. In the case `scan_clipped` (64 legs each way, no de-emphasis) the pad's low level then lies just inside the end of the trimmed span, so the scan walk closes at code -39 with the tap at index 6, and neither the clipped flag nor the ladder's end is reached (2 failures, logic bench at tt by signoff sim). The same case passes on the bench's own conditions and on the same parameters with the samplers' offsets at -17.5 and -27.5 mV (trims -2 and -4), and it misses with the upper one at +9.5 mV and the lower one at +20, +25 and +30 mV (the bench's binary by hand on edited copies of the parameter file). Pushing both trims outward does not help, since the tap index at the flip follows the pad level less the offset whatever the trim. Only the bench's own conditions are built to drive the pads past the ladder's end, so the case now demands the clip there (`+clip_expected`) and, on both parameter sets, a clipped flag that agrees with the tap reaching the ladder's end. The logic bench then passed with 0 failures (signoff sim).

## The lane read its eye while the channel settled from the preamble

The lane logic sent zero bytes for about 18 ns before PRBS7, and the lane compared its bits from the ninth bit of the sequence on. The channel's skin and dielectric branches, whose slowest corners sit near 10 MHz, were still charged towards the low level, so in the first third of the compared bits the far-end rising crossings came about 45 ps late and the falling ones 39 ps early at tt, and the eye rows read a start-up transient (R32). The lane logic now sends alternating ones and zeros from reset until its first generated byte, and the lane and the model compare the 128 bits after the first 40 of the sequence. We sized the 40 bits on the channel alone, driven from an ideal 50 ohm source: after the lead-in its crossings came within about 5 ps of those of a settled PRBS7 by 48 ns and within 2.5 ps by 60 ns (hand runs). The same runs showed that the mean crossing offsets of the first and last thirds of a settled 128-bit PRBS7 window differ by 7 to 39 ps with the window's start, from the pattern alone, so the lane times each far-end edge against the same edge of a settled ideal-driver reference. At tt the mean offset now moves by 2.9 ps from the first third to the last, and the eye is 314.1 mVppd and 0.737 UI, against 288.5 mVppd and 0.634 UI before (lane at tt by signoff sim). Measured from the ninth bit as before, the same waveforms give 8.7 ps, so the row still sees the lead-in's own start-up (lane at tt by hand, which gave the same figures).

## A tristate tap select put one pad's edges 25 ps apart from the other's

The first static tap select had each stream's tristate inverter with its enables on the rails and its data devices next to `data_b`. With the post tap idle, its data devices still hung the inner node of whichever half they left on, so `data_b` shared charge with a node whose level depended on the idle stream's static bit, which is the complement on side N of what it is on side P. Pad P's rising and falling delays then differed by 54 ps and pad N's by 30 ps at ss (48 legs, 1010, a cut of the driver bench by hand). The enables now sit next to `data_b` and the data devices on the rails, so an idle stream only adds the fixed drain of an off enable, and both pads read alike to 0.1 ps.

The same select also made the balance of rising and falling edges move with the corner. Its stacked NMOS is much slower at ss and 125 C than at ff and -40 C, where the stacked PMOS changes less, so in the first sizings the balance moved by 21 to 41 ps between ss and ff. We moved delay from the stages whose rising path is NMOS (the tristate and the NAND and NOR) to the small restore inverter between them, whose rising path is PMOS, until the corners came within 7 ps of each other (the same cut at ss, tt and ff).

## One inverter on the tap select made the post path's edges lopsided

With only `tap_b` from an inverter and `tap` straight from the logic, the post tristate's PMOS enable hung on that small inverter while the main one's hung on the logic. Each `data_b` edge kicked `tap_b` through the enables' gates, so with all 48 legs on post pad P rose 9 ps earlier and fell 12 ps later than with all on main (driver bench at ss by signoff sim, `tap_skew_ps` 12.27 against 3). A second equal inverter now gives `tap_buf`, and each stream's enables take one output of each inverter, so both streams are held alike. In a cut of the same bench the rising and falling edges of the two taps then agree within 0.6 ps at ss.

## The static tap select's operating point at ff was false

With the static tap select in the leg, the driver bench stopped at ff on 'Timestep too small' 0.1 ps into its tap delay transient, in the pad's ESD diode. ngspice's dynamic gmin stepping failed there and its true gmin stepping reported success on a point that solves nothing: every node of the legs sat near mid-rail, the bench's own input inverters too (p_main at 0.87 V with its source at 0 V), and each tristate's off stream left an inner node held by off devices alone. The de-emphasis sweep had started from the same kind of point and recovered within its first state by luck, and an AC analysis from such a point read a return loss of 2.5 dB. Skipping gmin stepping, source stepping or both, or 50 gmin steps, fell through to ngspice's transient operating point of 10 us, which had not ended after 4.5 CPU minutes; device bypass off took the same path (copies of the bench at ff by hand). A transient operating point of 2 ns in 10 ps steps (optran) gave a point still settling at ff (return loss 7.6 dB) and a point with a pad at -9,817 V at tt (copies by hand). 1 Tohm from every node to ground (`rshunt`) gives the floating nodes a path: the operating point then converges in dynamic gmin stepping within seconds at ff and the return loss reads 19.98 dB there (driver bench at ff by signoff sim). The tie matters at tt as well, where the operating point converged without it: the whole-map de-emphasis run read the largest step as 0.941 dB and the smallest range as 6.664 dB without the tie and 0.920 and 6.670 dB with it, against 0.918 and 6.671 dB from the driver bench's cut (make deemphasis-map and the driver bench at tt by signoff sim), since the inner nodes that only off devices hold keep through the transient whatever level the operating point gave them. The driver benches and the legs bench carry it; it draws at most 1.9 pA a node, and the legs bench's figures at ff moved by 0.007 legs with it. The ladder bench does not: there 1 Tohm is more than the leakage that holds its hold nodes at -40 C, and the span read -148 mV at ss, -40 C and 1.71 V (crossed-corner script). The model bench's jitter run at ff still starts from a point of true gmin stepping, with its measured edges from about 6 ns on; its figure at ff moved from 0.078 to 0.079 UI with the new leg (model bench at ff by signoff sim), and it is not yet tied like the driver benches. The lane starts from zero with its supplies ramping and has no operating point.

## The tap delay paired a pad crossing with the wrong input edge

In the first edge run of the new driver bench the tap delay was read as the first pad crossing after 50 ps before the input edge, for both the input and the pad. At ff the pad's delay is 0.39 ns, so the pad's crossing from the input edge 0.5 ns earlier still fell after that point, and the falling delay read -614 ps (driver bench at ff by signoff sim). Each pad crossing is now the first after its own input edge, which holds while the delay is under 1 ns (0.39 to 0.60 ns at the corners), and the pattern's post edges end 1 ns before the next mode starts.

## The edge balance goal named a bench figure

The goal of 5 ps on the edge balance named the bench's figure, `driver_edges.edge_skew_ps`, while signoff judges goals on the rows' figures (`spec.NAME`). `signoff validate` accepted it, and the clean-clone run of commit e6474a8 ended SIGNOFF FAIL on its goals check alone, with every row met but the listed ones. The goal now names `spec.edge_balance`, and the clean-clone run of commit 5f5632e passed its goals check.

## Idle native switches leak at the pad's low level (open)

An SST side at 50 ohm reaches VDD/4 on every transition bit, while a native switch with its gate at VSS is off only while both terminals stay above about 0.5 V. At ff, 125 C and 1.71 V one sense mux switch passes 0.35 uA with a terminal at VDD/4 and 0.55 uA at 0.405 V (one-switch runs by hand). The idle middle path draws that current from the ladder's middle while the scanned pad is low, and the held taps then move against the ladder's ratio by up to 2.56 mV at the span end. The threshold bench now drives the idle pad with the driver's levels and also reads the held taps with the scanned pad low, and it gives 0.81 half steps at that crossing against the ladder's ratio and 0.36 against the held taps (threshold bench with the crossed-corner script). At the locked corners it gives 0.42, 0.30 and 0.42 half steps at tt, ff and ss.

We tried a standard-threshold NMOS of 16 um in series with each sense mux path, with a low-threshold PMOS of 10 um beside the pair for the upper levels, where the series device turns off, and the same three devices in the ladder's ref switch and its two dummies, so that sig and ref still see the same source. The leak was gone (held taps within 0.10 mV) and the threshold bench gave 0.37 half steps at ff and 125 C, and 0.42, 0.40 and 0.35 at tt, ff and ss. But the series device brings back the mid-rail weakness that the native switches removed. At ss, -40 C and 1.71 V the bandwidth fell to 1.51 GHz at VDD/2 and 1.42 GHz on the middle path, where the native cell gives 7.45 and 7.27 GHz, the selected pad's load rose from 24 to 84 fF and an idle pad's from 3.6 to 20 fF (sense mux bench at each corner and the crossed-corner script). An earlier version with a standard PMOS of 6 um and the ladder left native read 5.3 half steps at ff and 125 C, since sig and ref then saw different sources and the samplers' trims moved to +2 and -3 (copy of the bench by hand). The cells stay native, and the leak is listed.

## A stuck-low sampler locked the PRBS checker

The checker loads its register from the received decisions, and a register of zeros predicts zeros. With the scan stream stuck at 0, the checker locked at word 70 and read zero errors from then on (unit checker bench in Icarus, 400 words of zeros), so a dead sampler or a quiet pad read as a clean link. No PRBS7 or PRBS31 stream holds 7 or 31 zeros in a row, so a register of zeros now counts as a wrong prediction. The checker then never locks on a stuck input, and after a loss of lock it counts every word of a stuck line (953 errors in 1,002 words in the logic bench's `checker_dead_link` case).

## The pad_n scan's height moved with the model's noise seed

On the model's parameters from the typical block runs of this sign-off, the logic bench's `scan_pad_n` case read pad_n 3 codes below pad_p (35 against 38), over its tolerance of 2, while seeds 2 and 3 of the model's noise gave 35 and 36, and 37 and 37 (clean-clone run of commit 3e34877 and the bench's binary by hand). At 64 decisions a point the decimated stream does not take in every PRBS7 pattern, so the edge each scan finds depends on which patterns fall in its dwell. The two pad scans now run at 128 decisions a point, and the three seeds gave 36 and 35, 35 and 35, and 36 and 35 codes (the bench's binary by hand on the same parameters).

## The first drawn leg missed the tap delay at ss

On the first extraction of the drawn side the tap delay missed 1 UI by 4.81 ps at ss against 3, and the edge balance read 10.13 ps against 10 (driver_edges bench at ss by signoff sim). The leg drew its pull-up as three separate devices, each drain beside a source stripe at VDD, and ran both drains to their resistors in metal2 under the supply buses, so the two nodes between the output transistors and their resistors carried 5.7 and 3.1 fF where the schematic had none. Copies of the same run with capacitors taken out of the extraction showed the cause: without those two nodes' capacitors the tap delay read 2.79 ps, without the leg's logic nets' capacitors 4.28 ps, and with the pad's wiring halved and its coupling to those two nodes removed 3.69 ps. The pull-up is now one three-finger device and both drains stay on local interconnect with a short run to their resistors (2.65 and 2.10 fF), and the tap delay reads 2.69, 2.94 and 2.86 ps at tt, ss and ff (whole sign-off run by hand before the commit that drew the side).

## The drawn legs need more legs for 50 ohm at the corners (open)

On the extracted side the pull-up needs 60.73 legs for 50 ohm at ss and 125 C and the pull-down 39.64 at ff and -40 C, against 40 to 60, where the schematic needed 40.5 to 59.2 (legs bench in the whole sign-off run by hand before the commit that drew the side). The drawn pull-up's fingers are 4 um where the schematic's are 6 um, and the kit's models are binned by width, and the extracted devices carry no source and drain squares; which of the two moves the count is not yet found by a run. Both rows are listed.

## The root pre-drivers' supply stubs shorted VDD to VSS

The first drawn side fed each root pre-driver from two metal4 stubs dropped from the supply rails at the middle of the cell, one for VDD and one for VSS, so both stubs lay on the same place and joined the two rails. DRC was clean in both decks, and LVS stopped on "the ports vdd and vss are shorted (that net is the substrate's)" (`signoff run signoff/driver_side.toml --only drc,lvs,pex` by hand). A root now takes a supply from a column bus that crosses it, and otherwise from its own stub, VDD at the cell's left and VSS at its right.

## Magic drew over the cells of the previous run

The layout script saved each cell as a `.mag` file in `build/layout`, and on the next run Magic's `load` read the saved cell back and the script painted over it. After the stub fix above the short stayed: Magic's `select short` between the two port labels of the flattened layout ran through a new VDD stub and the old middle stub beside it, and a dump of the GDS's metal4 showed both stubs of each root (by hand). The script now saves no `.mag` at all, only the GDS, and make removes any `.mag` there before Magic starts. The next run passed DRC, LVS and extraction.

## The kit's device generators ignore the box

The generators of this kit version always draw at the origin (they set the box themselves), not on the box they are called with, and one helper of the pre-driver drew devices into the last selected cell instead of the one it was given when a DRC ran between two draws. The leg's devices are drawn at the origin before anything else is near it and then moved into place, so the leg is drawn first in a fresh Magic session, and the pre-driver and the pad cell draw each device in a scratch cell that is placed, flattened and deleted.

## The ideal driver's reference misread the drawn side's far end

Each far-end edge of the lane was timed against the same edge from an ideal 50 ohm driver with the pads' 200 fF and a fixed 80 ps edge, after two PRBS7 periods. With the drawn side the edges are slower and the pad carries its extracted wiring, so the far end's pattern timing no longer matched that reference, and `far_end_settled` read 11.33, 12.96 and 11.69 ps at tt, ss and ff against 5 (lane by signoff sim at each corner, on the first drawn leg). In blocks of 16 compared bits the offsets against the reference swung from -4.6 to +21.5 ps, while the pad's own crossings stayed within a few ps of the bit grid in every block, and a reference with the extracted pad capacitance added read 11.26 ps at tt (by hand on the tt run's waveforms). The reference now replays the lane's own pad waveform over one period into the channel, which reads 4.04 ps on the same tt waveforms. A PWL source of that period's 50,800 points ran past the bench's 10-minute limit, since ngspice searches a PWL source's points at every step, so an XSPICE file source plays it (161 CPU s).

## Six runs at once no longer fit beside the drawn side's lanes

With the drawn side a lane run holds 5.1 GB, against 4.8 GB on the schematic side, and the model bench's pulse run, which now holds two extracted sides, 3.5 GB. The clean-clone run of commit bad36f0 ran the lane configuration six runs at once, and the kernel killed its ss lane for memory while the three lanes ran beside the model's pulse and jitter runs (the machine's log); the whole run by hand before it had lost two lanes the same way beside a test run. The lane configuration now runs four at once, which keeps the three lanes and the largest other run inside 24 GB, and costs CI time.

## De-emphasis fell under 6 dB one code from the trained codes at ff

The driver bench read de-emphasis with equal pull-up and pull-down codes from 40 to 60 only, where the tap map's cap of N - 2d at least 18 gives 6.66 dB or more. At ff and -40 C the logic finds 42 and 38 on the model, since the drawn pull-down makes 50 ohm with fewer than 40 legs, and the map took both d and its cap from the smaller code, so 38 and 39 allowed only 10 post legs. The pull-up side at 42 legs then fell short, and the model bench's new reading at the found codes and one unit either side gave 5.919 dB at 42 and 39 and 5.222 dB at 43 and 37 (signoff sim of the model bench at ff, before the repair). The differential level falls with d over the mean of the two codes, so the cap now keeps the mean of the codes less 2d at least 18, and the smaller code less 2d at least 12 for codes written far apart. Equal codes keep their d. The same run after the repair reads 6.141 dB at worst (41 and 38) with steps up to 0.930 dB, and every other row of the model bench at ff read as before.
