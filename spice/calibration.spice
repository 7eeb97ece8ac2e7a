* Calibration comparator around the replica's node

* The replica's x and half reach the comparator over about 150 um of wire
* each. Both runs are drawn alike, so their loads are equal.
.subckt cal_comparator x half cal_null cal_trim[5] cal_trim[4] cal_trim[3] cal_trim[2] cal_trim[1] cal_trim[0]
+ clk outp outn vdd vss

* null switch and trim
xtrim x_near half_near cal_null cal_trim[5] cal_trim[4] cal_trim[3] cal_trim[2] cal_trim[1] cal_trim[0]
+ inp inn refp refn vdd vss cal_trim

* sampler
xsampler inp inn refp refn clk outp outn vdd vss strongarm

* wire estimate
rwire_x x x_near 15
rwire_half half half_near 15
cwire_x x_near vss 20f
cwire_half half_near vss 20f
cwire_clk clk vss 10f
.ends cal_comparator
