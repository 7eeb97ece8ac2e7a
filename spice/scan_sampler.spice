* Scan sampler: an NMOS-input StrongARM for thresholds at and above the ladder
* middle and a PMOS-input one below it, each trimmed at its own zero.

.subckt scan_sampler sig mid ref clk lower out vdd vss

* clock gating, only the selected sampler is clocked
* The PMOS sampler evaluates on a falling clock, one gate earlier than the NMOS
* sampler, so the two sample the pad about one inverter delay apart.
xlower lower vss vss vdd vdd lower_b sky130_fd_sc_hd__inv_1
xgaten clk lower_b vss vss vdd vdd clkn_b sky130_fd_sc_hd__nand2_2
xdriven clkn_b vss vss vdd vdd clk_n sky130_fd_sc_hd__inv_4
xgatep clk lower vss vss vdd vdd clkp_b sky130_fd_sc_hd__nand2_4

* one-sided reference: the signal pair sees sig against mid, the reference
* pair sees ref against the same mid, so both pairs carry the same two
* voltages at the flip
xnmos sig mid ref mid clk_n outp_n outn_n vdd vss strongarm
xpmos sig mid ref mid clkp_b outp_p outn_p vdd vss strongarm_pmos

* output select, with a twin on the complements so both latch outputs see equal loads
xselect outp_n outp_p lower vss vss vdd vdd out sky130_fd_sc_hd__mux2_1
xtwin outn_n outn_p lower vss vss vdd vdd out_b sky130_fd_sc_hd__mux2_1

* wire estimates
cwire_sig sig vss 4f
cwire_mid mid vss 6f
cwire_ref ref vss 4f
cwire_clk_n clk_n vss 3f
cwire_clkp_b clkp_b vss 3f
cwire_out out vss 2f

.ends scan_sampler
