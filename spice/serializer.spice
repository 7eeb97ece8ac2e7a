* 8:1 half-rate serializer, d[0] sent first

.subckt serializer d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] clk250 clk500 clk1g clk1g_b q q_b vdd vss

* local clock pairs
xclock250 clk250 clk250_t clk250_c vdd vss clock_buffer
xclock500 clk500 clk500_t clk500_c vdd vss clock_buffer

* 8:4 at 250 MHz
* This stage runs on the inverted clock. The byte changes just after the
* clk250 rising edge, so the late bits are caught at the falling edge, in the
* middle of the byte, and the early bits are only used from the clk500 falling
* edge on. Clocked the other way the late latch races the launch.
xfirst0 d[0] d[4] clk250_c clk250_t pair0 vdd vss mux2_latch
xfirst1 d[2] d[6] clk250_c clk250_t pair1 vdd vss mux2_latch
xfirst2 d[1] d[5] clk250_c clk250_t pair2 vdd vss mux2_latch
xfirst3 d[3] d[7] clk250_c clk250_t pair3 vdd vss mux2_latch

* 4:2 at 500 MHz
xsecond0 pair0 pair1 clk500_t clk500_c even vdd vss mux2_latch
xsecond1 pair2 pair3 clk500_t clk500_c odd vdd vss mux2_latch

* 2:1 at 1 GHz
xlast even odd clk1g clk1g_b serial vdd vss mux2_latch

* output pair
xoutput serial q q_b vdd vss clock_buffer

* wire estimates
cwire_clk250_t clk250_t vss 10f
cwire_clk250_c clk250_c vss 10f
cwire_clk500_t clk500_t vss 6f
cwire_clk500_c clk500_c vss 6f
cwire_pair0 pair0 vss 3f
cwire_pair1 pair1 vss 3f
cwire_pair2 pair2 vss 3f
cwire_pair3 pair3 vss 3f
cwire_even even vss 3f
cwire_odd odd vss 3f
cwire_serial serial vss 3f
.ends serializer
