* 8:1 half-rate serializer, d[0] sent first, with matched true and complement outputs

.subckt serializer d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] clk250 clk500 clk1g clk1g_b q q_b vdd vss

* local clock pairs
xclock250 clk250 clk250_t clk250_c vdd vss clock_buffer
* One stage only, so the 4:2 outputs change near the middle of the clk1g high
* half. Through a three-stage clock_buffer they changed 65 ps before the
* falling edge that shows them at the slow corner, and the late edges moved q
* by up to 10 ps with the data.
xclock500 clk500 clk500_t clk500_c vdd vss splitter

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

* true and complement 500 MHz data
xsplit_even even even_t even_c vdd vss splitter
xsplit_odd odd odd_t odd_c vdd vss splitter

* 2:1 at 1 GHz, one mux for each output
xlast_true even_t odd_t clk1g clk1g_b q vdd vss mux2_latch
xlast_complement even_c odd_c clk1g clk1g_b q_b vdd vss mux2_latch
xtie q q_b vdd vss cross_pair

* wire estimates
cwire_clk250_t clk250_t vss 10f
cwire_clk250_c clk250_c vss 10f
cwire_clk500_t clk500_t vss 6f
cwire_clk500_c clk500_c vss 6f
cwire_pair0 pair0 vss 3f
cwire_pair1 pair1 vss 3f
cwire_pair2 pair2 vss 3f
cwire_pair3 pair3 vss 3f
cwire_even even vss 2f
cwire_odd odd vss 2f
cwire_even_t even_t vss 2f
cwire_even_c even_c vss 2f
cwire_odd_t odd_t vss 2f
cwire_odd_c odd_c vss 2f
cwire_q q vss 2f
cwire_q_b q_b vss 2f
.ends serializer
