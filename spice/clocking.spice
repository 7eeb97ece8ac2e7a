* Clock buffers shared by the main and post serializers

.subckt clocking clk250_in clk500_in clk1g_in clk1g_b_in clk250 clk500 clk1g clk1g_b vdd vss

xbuffer250 clk250_in clk250 spare250 vdd vss clock_buffer
xbuffer500 clk500_in clk500 spare500 vdd vss clock_buffer

* Both bench phases drive the last-stage pair and the two buffers are shorted
* at their outputs. Each crossing is then the average of a rising and a falling
* path, which cancels the rise and fall mismatch of the bench and the buffer.
xbuffer1g clk1g_in clk1g clk1g_b vdd vss clock_buffer
xbuffer1g_b clk1g_b_in clk1g_b clk1g vdd vss clock_buffer

* wire estimates
cwire_clk250 clk250 vss 20f
cwire_clk500 clk500 vss 20f
cwire_clk1g clk1g vss 25f
cwire_clk1g_b clk1g_b vss 25f
.ends clocking
