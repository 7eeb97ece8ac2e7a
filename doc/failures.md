# Design failures

Each entry is a failure met while building the slice, with its cause and the fix.

## Icarus comparisons in the co-simulation deck wrote a file

The first co-simulation deck compared vectors with `>` in its control section, which ngspice's command language takes as output redirection. The run wrote an empty file and reported no errors, so its count meant nothing. The deck now compares with `gt` and `lt` only.

## Sampler kickback charged the ladder's hold capacitors

With the hold capacitors straight on `ref_p`, `ref_n` and `mid`, the StrongARM's kickback charged them by different amounts, because the reference pair and the signal pair see different source impedances. A scan offset of −47.5 mV trimmed only to −13.5 mV. Each capacitor now sits behind an always-on switch of the same size as the sense mux's pad switch, so all three sampler inputs see matched impedances, and the residual after trim is −1.6 mV at typical (ladder and sense mux benches, no mismatch).

## Scan threshold is compressed away from code 0 (open)

The signal pair of the sampler balances at a common mode half a threshold away from the reference pair's, so the two pairs' transconductances differ. The measured flip point is 0.81 of the ladder threshold at 100 mV and 0.70 at 200 mV (StrongARM bench at typical, clean-clone sign-off run, after the regeneration pair was resized). A wider tail or shorter input devices moved this by a few percent only. The fix is still open: either the reference pair follows the signal pair's common mode (one tap held at the middle, the other moving), which halves the span, or the model carries the measured curve. The lane's scan figure is taken at code 0, where the compression does not act.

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

## The scan sampler's output stays high in the lane (open)

In the lane, at all three corners, the scan sampler on `pad_p` answered 1 at every decision, so about half of its decisions disagree with the bits sent (32 of 69 at typical in the clean-clone sign-off run). The sense mux, ladder and StrongARM alone, with a ±250 mV PRBS7 source on the pad and the ladder started from its operating point, decided all 34 decisions right at typical. A 22 ns cut of the typical lane with the eye-monitor nodes saved showed the cause. The lane starts from zero with its supplies ramping (it finds no operating point), and the ladder's 1 pF hold capacitors charge through the string's 23 kohm with about 200 ns of settling. In the 98 ns run the ladder middle and both taps sit at 0.1 to 0.3 V, below every level of `pad_p` (0.3 to 1.2 V). On a chip the ladder settles long before bring-up reaches the sampler trim and the scan. The fix is to start the ladder's hold nodes at their settled levels in the lane, and it is not made yet.
