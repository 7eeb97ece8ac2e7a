* Bench edge shapers: an ideal source reaches a block through a source
* resistance and two kit inverters on the bench supply, so the block sees
* real edges and the slice supply carries none of the shaping current.

.subckt bench_edge src out vbench vss
rsource src a 100
xi1 a vss vss vbench vbench b sky130_fd_sc_hd__inv_2
xi2 b vss vss vbench vbench out sky130_fd_sc_hd__inv_4
.ends bench_edge

* stronger version for clocks with large fan-out
.subckt bench_clock src out vbench vss
rsource src a 100
xi1 a vss vss vbench vbench b sky130_fd_sc_hd__inv_2
xi2 b vss vss vbench vbench c sky130_fd_sc_hd__inv_4
xi3 c vss vss vbench vbench d sky130_fd_sc_hd__inv_8
xi4 d vss vss vbench vbench out sky130_fd_sc_hd__inv_16
.ends bench_clock
