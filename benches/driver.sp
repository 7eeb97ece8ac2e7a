Driver sides: tap delay, de-emphasis and return loss
.include $ROOT/benches/common/edges.spice
.include $ROOT/spice/driver_side.spice

* supplies
* The supply node is not called vdd because ngspice reads a node named like a
* parameter as that parameter once an instance line is past about 100 nodes.
vsupply supply 0 {vdd}
vbench vbench 0 {vdd}

* far-end load
* The far end's centre-tapped 100 ohm, with a port source in each half for the
* return loss. Its 200 fF pad capacitors are left out: no DC level sees them,
* and the return loss is that of the pads alone.
rterm_p pad_p port_p 50
vport_p port_p centre dc 0 ac 0.5
rterm_n pad_n port_n 50
vport_n port_n centre dc 0 ac 0.5 180
ccentre centre 0 10p

* data
* Side P takes the main stream and the post serializer's complement, side N the
* main complement and the post stream, as in the lane. mode = 1 plays 1010 at
* 2 Gb/s, where the post stream's complement one UI later is the main stream
* itself; mode = 0 holds P high with the previous bit high, the de-emphasized
* state.
vmode mode 0 0
vpattern pattern 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
bsource_p_main source_p_main 0 v = v(mode) > 0.5 ? v(pattern) : {vdd}
bsource_p_post source_p_post 0 v = v(mode) > 0.5 ? v(pattern) : 0
bsource_n_main source_n_main 0 v = v(mode) > 0.5 ? {vdd} - v(pattern) : 0
bsource_n_post source_n_post 0 v = v(mode) > 0.5 ? {vdd} - v(pattern) : {vdd}
xedge_p_main source_p_main p_main vbench 0 bench_edge
xedge_p_post source_p_post p_post vbench 0 bench_edge
xedge_n_main source_n_main n_main vbench 0 bench_edge
xedge_n_post source_n_post n_post vbench 0 bench_edge

* codes
* N legs enabled both ways and the d lowest of them on the post tap. They stand
* for the calibration logic and the tap map. sweep = 0 holds N and d at the
* fixed values, sweep = 1 walks through every (N, d) that the tap map allows,
* N from 40 to 60 and d up to (N - 18)/2, one state every 0.6 ns. Each enable
* takes 100 ps to move.
vsweep sweep 0 0
vlegs_fixed legs_fixed 0 48
vpost_fixed post_fixed 0 0
vlegs_sweep legs_sweep 0 pwl(0.00n 40 1.00n 40 1.10n 40 1.60n 40 1.70n 40 2.20n 40 2.30n 40 2.80n 40 2.90n 40 3.40n 40
+ 3.50n 40 4.00n 40 4.10n 40 4.60n 40 4.70n 40 5.20n 40 5.30n 40 5.80n 40 5.90n 40 6.40n 40
+ 6.50n 40 7.00n 40 7.10n 40 7.60n 40 7.70n 41 8.20n 41 8.30n 41 8.80n 41 8.90n 41 9.40n 41
+ 9.50n 41 10.00n 41 10.10n 41 10.60n 41 10.70n 41 11.20n 41 11.30n 41 11.80n 41 11.90n 41
+ 12.40n 41 12.50n 41 13.00n 41 13.10n 41 13.60n 41 13.70n 41 14.20n 41 14.30n 41 14.80n 41
+ 14.90n 42 15.40n 42 15.50n 42 16.00n 42 16.10n 42 16.60n 42 16.70n 42 17.20n 42 17.30n 42
+ 17.80n 42 17.90n 42 18.40n 42 18.50n 42 19.00n 42 19.10n 42 19.60n 42 19.70n 42 20.20n 42
+ 20.30n 42 20.80n 42 20.90n 42 21.40n 42 21.50n 42 22.00n 42 22.10n 42 22.60n 42 22.70n 43
+ 23.20n 43 23.30n 43 23.80n 43 23.90n 43 24.40n 43 24.50n 43 25.00n 43 25.10n 43 25.60n 43
+ 25.70n 43 26.20n 43 26.30n 43 26.80n 43 26.90n 43 27.40n 43 27.50n 43 28.00n 43 28.10n 43
+ 28.60n 43 28.70n 43 29.20n 43 29.30n 43 29.80n 43 29.90n 43 30.40n 43 30.50n 44 31.00n 44
+ 31.10n 44 31.60n 44 31.70n 44 32.20n 44 32.30n 44 32.80n 44 32.90n 44 33.40n 44 33.50n 44
+ 34.00n 44 34.10n 44 34.60n 44 34.70n 44 35.20n 44 35.30n 44 35.80n 44 35.90n 44 36.40n 44
+ 36.50n 44 37.00n 44 37.10n 44 37.60n 44 37.70n 44 38.20n 44 38.30n 44 38.80n 44 38.90n 45
+ 39.40n 45 39.50n 45 40.00n 45 40.10n 45 40.60n 45 40.70n 45 41.20n 45 41.30n 45 41.80n 45
+ 41.90n 45 42.40n 45 42.50n 45 43.00n 45 43.10n 45 43.60n 45 43.70n 45 44.20n 45 44.30n 45
+ 44.80n 45 44.90n 45 45.40n 45 45.50n 45 46.00n 45 46.10n 45 46.60n 45 46.70n 45 47.20n 45
+ 47.30n 46 47.80n 46 47.90n 46 48.40n 46 48.50n 46 49.00n 46 49.10n 46 49.60n 46 49.70n 46
+ 50.20n 46 50.30n 46 50.80n 46 50.90n 46 51.40n 46 51.50n 46 52.00n 46 52.10n 46 52.60n 46
+ 52.70n 46 53.20n 46 53.30n 46 53.80n 46 53.90n 46 54.40n 46 54.50n 46 55.00n 46 55.10n 46
+ 55.60n 46 55.70n 46 56.20n 46 56.30n 47 56.80n 47 56.90n 47 57.40n 47 57.50n 47 58.00n 47
+ 58.10n 47 58.60n 47 58.70n 47 59.20n 47 59.30n 47 59.80n 47 59.90n 47 60.40n 47 60.50n 47
+ 61.00n 47 61.10n 47 61.60n 47 61.70n 47 62.20n 47 62.30n 47 62.80n 47 62.90n 47 63.40n 47
+ 63.50n 47 64.00n 47 64.10n 47 64.60n 47 64.70n 47 65.20n 47 65.30n 48 65.80n 48 65.90n 48
+ 66.40n 48 66.50n 48 67.00n 48 67.10n 48 67.60n 48 67.70n 48 68.20n 48 68.30n 48 68.80n 48
+ 68.90n 48 69.40n 48 69.50n 48 70.00n 48 70.10n 48 70.60n 48 70.70n 48 71.20n 48 71.30n 48
+ 71.80n 48 71.90n 48 72.40n 48 72.50n 48 73.00n 48 73.10n 48 73.60n 48 73.70n 48 74.20n 48
+ 74.30n 48 74.80n 48 74.90n 49 75.40n 49 75.50n 49 76.00n 49 76.10n 49 76.60n 49 76.70n 49
+ 77.20n 49 77.30n 49 77.80n 49 77.90n 49 78.40n 49 78.50n 49 79.00n 49 79.10n 49 79.60n 49
+ 79.70n 49 80.20n 49 80.30n 49 80.80n 49 80.90n 49 81.40n 49 81.50n 49 82.00n 49 82.10n 49
+ 82.60n 49 82.70n 49 83.20n 49 83.30n 49 83.80n 49 83.90n 49 84.40n 49 84.50n 50 85.00n 50
+ 85.10n 50 85.60n 50 85.70n 50 86.20n 50 86.30n 50 86.80n 50 86.90n 50 87.40n 50 87.50n 50
+ 88.00n 50 88.10n 50 88.60n 50 88.70n 50 89.20n 50 89.30n 50 89.80n 50 89.90n 50 90.40n 50
+ 90.50n 50 91.00n 50 91.10n 50 91.60n 50 91.70n 50 92.20n 50 92.30n 50 92.80n 50 92.90n 50
+ 93.40n 50 93.50n 50 94.00n 50 94.10n 50 94.60n 50 94.70n 51 95.20n 51 95.30n 51 95.80n 51
+ 95.90n 51 96.40n 51 96.50n 51 97.00n 51 97.10n 51 97.60n 51 97.70n 51 98.20n 51 98.30n 51
+ 98.80n 51 98.90n 51 99.40n 51 99.50n 51 100.00n 51 100.10n 51 100.60n 51 100.70n 51
+ 101.20n 51 101.30n 51 101.80n 51 101.90n 51 102.40n 51 102.50n 51 103.00n 51 103.10n 51
+ 103.60n 51 103.70n 51 104.20n 51 104.30n 51 104.80n 51 104.90n 52 105.40n 52 105.50n 52
+ 106.00n 52 106.10n 52 106.60n 52 106.70n 52 107.20n 52 107.30n 52 107.80n 52 107.90n 52
+ 108.40n 52 108.50n 52 109.00n 52 109.10n 52 109.60n 52 109.70n 52 110.20n 52 110.30n 52
+ 110.80n 52 110.90n 52 111.40n 52 111.50n 52 112.00n 52 112.10n 52 112.60n 52 112.70n 52
+ 113.20n 52 113.30n 52 113.80n 52 113.90n 52 114.40n 52 114.50n 52 115.00n 52 115.10n 52
+ 115.60n 52 115.70n 53 116.20n 53 116.30n 53 116.80n 53 116.90n 53 117.40n 53 117.50n 53
+ 118.00n 53 118.10n 53 118.60n 53 118.70n 53 119.20n 53 119.30n 53 119.80n 53 119.90n 53
+ 120.40n 53 120.50n 53 121.00n 53 121.10n 53 121.60n 53 121.70n 53 122.20n 53 122.30n 53
+ 122.80n 53 122.90n 53 123.40n 53 123.50n 53 124.00n 53 124.10n 53 124.60n 53 124.70n 53
+ 125.20n 53 125.30n 53 125.80n 53 125.90n 53 126.40n 53 126.50n 54 127.00n 54 127.10n 54
+ 127.60n 54 127.70n 54 128.20n 54 128.30n 54 128.80n 54 128.90n 54 129.40n 54 129.50n 54
+ 130.00n 54 130.10n 54 130.60n 54 130.70n 54 131.20n 54 131.30n 54 131.80n 54 131.90n 54
+ 132.40n 54 132.50n 54 133.00n 54 133.10n 54 133.60n 54 133.70n 54 134.20n 54 134.30n 54
+ 134.80n 54 134.90n 54 135.40n 54 135.50n 54 136.00n 54 136.10n 54 136.60n 54 136.70n 54
+ 137.20n 54 137.30n 54 137.80n 54 137.90n 55 138.40n 55 138.50n 55 139.00n 55 139.10n 55
+ 139.60n 55 139.70n 55 140.20n 55 140.30n 55 140.80n 55 140.90n 55 141.40n 55 141.50n 55
+ 142.00n 55 142.10n 55 142.60n 55 142.70n 55 143.20n 55 143.30n 55 143.80n 55 143.90n 55
+ 144.40n 55 144.50n 55 145.00n 55 145.10n 55 145.60n 55 145.70n 55 146.20n 55 146.30n 55
+ 146.80n 55 146.90n 55 147.40n 55 147.50n 55 148.00n 55 148.10n 55 148.60n 55 148.70n 55
+ 149.20n 55 149.30n 56 149.80n 56 149.90n 56 150.40n 56 150.50n 56 151.00n 56 151.10n 56
+ 151.60n 56 151.70n 56 152.20n 56 152.30n 56 152.80n 56 152.90n 56 153.40n 56 153.50n 56
+ 154.00n 56 154.10n 56 154.60n 56 154.70n 56 155.20n 56 155.30n 56 155.80n 56 155.90n 56
+ 156.40n 56 156.50n 56 157.00n 56 157.10n 56 157.60n 56 157.70n 56 158.20n 56 158.30n 56
+ 158.80n 56 158.90n 56 159.40n 56 159.50n 56 160.00n 56 160.10n 56 160.60n 56 160.70n 56
+ 161.20n 56 161.30n 57 161.80n 57 161.90n 57 162.40n 57 162.50n 57 163.00n 57 163.10n 57
+ 163.60n 57 163.70n 57 164.20n 57 164.30n 57 164.80n 57 164.90n 57 165.40n 57 165.50n 57
+ 166.00n 57 166.10n 57 166.60n 57 166.70n 57 167.20n 57 167.30n 57 167.80n 57 167.90n 57
+ 168.40n 57 168.50n 57 169.00n 57 169.10n 57 169.60n 57 169.70n 57 170.20n 57 170.30n 57
+ 170.80n 57 170.90n 57 171.40n 57 171.50n 57 172.00n 57 172.10n 57 172.60n 57 172.70n 57
+ 173.20n 57 173.30n 58 173.80n 58 173.90n 58 174.40n 58 174.50n 58 175.00n 58 175.10n 58
+ 175.60n 58 175.70n 58 176.20n 58 176.30n 58 176.80n 58 176.90n 58 177.40n 58 177.50n 58
+ 178.00n 58 178.10n 58 178.60n 58 178.70n 58 179.20n 58 179.30n 58 179.80n 58 179.90n 58
+ 180.40n 58 180.50n 58 181.00n 58 181.10n 58 181.60n 58 181.70n 58 182.20n 58 182.30n 58
+ 182.80n 58 182.90n 58 183.40n 58 183.50n 58 184.00n 58 184.10n 58 184.60n 58 184.70n 58
+ 185.20n 58 185.30n 58 185.80n 58 185.90n 59 186.40n 59 186.50n 59 187.00n 59 187.10n 59
+ 187.60n 59 187.70n 59 188.20n 59 188.30n 59 188.80n 59 188.90n 59 189.40n 59 189.50n 59
+ 190.00n 59 190.10n 59 190.60n 59 190.70n 59 191.20n 59 191.30n 59 191.80n 59 191.90n 59
+ 192.40n 59 192.50n 59 193.00n 59 193.10n 59 193.60n 59 193.70n 59 194.20n 59 194.30n 59
+ 194.80n 59 194.90n 59 195.40n 59 195.50n 59 196.00n 59 196.10n 59 196.60n 59 196.70n 59
+ 197.20n 59 197.30n 59 197.80n 59 197.90n 59 198.40n 59 198.50n 60 199.00n 60 199.10n 60
+ 199.60n 60 199.70n 60 200.20n 60 200.30n 60 200.80n 60 200.90n 60 201.40n 60 201.50n 60
+ 202.00n 60 202.10n 60 202.60n 60 202.70n 60 203.20n 60 203.30n 60 203.80n 60 203.90n 60
+ 204.40n 60 204.50n 60 205.00n 60 205.10n 60 205.60n 60 205.70n 60 206.20n 60 206.30n 60
+ 206.80n 60 206.90n 60 207.40n 60 207.50n 60 208.00n 60 208.10n 60 208.60n 60 208.70n 60
+ 209.20n 60 209.30n 60 209.80n 60 209.90n 60 210.40n 60 210.50n 60 211.00n 60 211.10n 60)
vpost_sweep post_sweep 0 pwl(0.00n 0 1.00n 0 1.10n 1 1.60n 1 1.70n 2 2.20n 2 2.30n 3 2.80n 3 2.90n 4 3.40n 4 3.50n 5
+ 4.00n 5 4.10n 6 4.60n 6 4.70n 7 5.20n 7 5.30n 8 5.80n 8 5.90n 9 6.40n 9 6.50n 10 7.00n 10
+ 7.10n 11 7.60n 11 7.70n 0 8.20n 0 8.30n 1 8.80n 1 8.90n 2 9.40n 2 9.50n 3 10.00n 3 10.10n 4
+ 10.60n 4 10.70n 5 11.20n 5 11.30n 6 11.80n 6 11.90n 7 12.40n 7 12.50n 8 13.00n 8 13.10n 9
+ 13.60n 9 13.70n 10 14.20n 10 14.30n 11 14.80n 11 14.90n 0 15.40n 0 15.50n 1 16.00n 1
+ 16.10n 2 16.60n 2 16.70n 3 17.20n 3 17.30n 4 17.80n 4 17.90n 5 18.40n 5 18.50n 6 19.00n 6
+ 19.10n 7 19.60n 7 19.70n 8 20.20n 8 20.30n 9 20.80n 9 20.90n 10 21.40n 10 21.50n 11
+ 22.00n 11 22.10n 12 22.60n 12 22.70n 0 23.20n 0 23.30n 1 23.80n 1 23.90n 2 24.40n 2
+ 24.50n 3 25.00n 3 25.10n 4 25.60n 4 25.70n 5 26.20n 5 26.30n 6 26.80n 6 26.90n 7 27.40n 7
+ 27.50n 8 28.00n 8 28.10n 9 28.60n 9 28.70n 10 29.20n 10 29.30n 11 29.80n 11 29.90n 12
+ 30.40n 12 30.50n 0 31.00n 0 31.10n 1 31.60n 1 31.70n 2 32.20n 2 32.30n 3 32.80n 3 32.90n 4
+ 33.40n 4 33.50n 5 34.00n 5 34.10n 6 34.60n 6 34.70n 7 35.20n 7 35.30n 8 35.80n 8 35.90n 9
+ 36.40n 9 36.50n 10 37.00n 10 37.10n 11 37.60n 11 37.70n 12 38.20n 12 38.30n 13 38.80n 13
+ 38.90n 0 39.40n 0 39.50n 1 40.00n 1 40.10n 2 40.60n 2 40.70n 3 41.20n 3 41.30n 4 41.80n 4
+ 41.90n 5 42.40n 5 42.50n 6 43.00n 6 43.10n 7 43.60n 7 43.70n 8 44.20n 8 44.30n 9 44.80n 9
+ 44.90n 10 45.40n 10 45.50n 11 46.00n 11 46.10n 12 46.60n 12 46.70n 13 47.20n 13 47.30n 0
+ 47.80n 0 47.90n 1 48.40n 1 48.50n 2 49.00n 2 49.10n 3 49.60n 3 49.70n 4 50.20n 4 50.30n 5
+ 50.80n 5 50.90n 6 51.40n 6 51.50n 7 52.00n 7 52.10n 8 52.60n 8 52.70n 9 53.20n 9 53.30n 10
+ 53.80n 10 53.90n 11 54.40n 11 54.50n 12 55.00n 12 55.10n 13 55.60n 13 55.70n 14 56.20n 14
+ 56.30n 0 56.80n 0 56.90n 1 57.40n 1 57.50n 2 58.00n 2 58.10n 3 58.60n 3 58.70n 4 59.20n 4
+ 59.30n 5 59.80n 5 59.90n 6 60.40n 6 60.50n 7 61.00n 7 61.10n 8 61.60n 8 61.70n 9 62.20n 9
+ 62.30n 10 62.80n 10 62.90n 11 63.40n 11 63.50n 12 64.00n 12 64.10n 13 64.60n 13 64.70n 14
+ 65.20n 14 65.30n 0 65.80n 0 65.90n 1 66.40n 1 66.50n 2 67.00n 2 67.10n 3 67.60n 3 67.70n 4
+ 68.20n 4 68.30n 5 68.80n 5 68.90n 6 69.40n 6 69.50n 7 70.00n 7 70.10n 8 70.60n 8 70.70n 9
+ 71.20n 9 71.30n 10 71.80n 10 71.90n 11 72.40n 11 72.50n 12 73.00n 12 73.10n 13 73.60n 13
+ 73.70n 14 74.20n 14 74.30n 15 74.80n 15 74.90n 0 75.40n 0 75.50n 1 76.00n 1 76.10n 2
+ 76.60n 2 76.70n 3 77.20n 3 77.30n 4 77.80n 4 77.90n 5 78.40n 5 78.50n 6 79.00n 6 79.10n 7
+ 79.60n 7 79.70n 8 80.20n 8 80.30n 9 80.80n 9 80.90n 10 81.40n 10 81.50n 11 82.00n 11
+ 82.10n 12 82.60n 12 82.70n 13 83.20n 13 83.30n 14 83.80n 14 83.90n 15 84.40n 15 84.50n 0
+ 85.00n 0 85.10n 1 85.60n 1 85.70n 2 86.20n 2 86.30n 3 86.80n 3 86.90n 4 87.40n 4 87.50n 5
+ 88.00n 5 88.10n 6 88.60n 6 88.70n 7 89.20n 7 89.30n 8 89.80n 8 89.90n 9 90.40n 9 90.50n 10
+ 91.00n 10 91.10n 11 91.60n 11 91.70n 12 92.20n 12 92.30n 13 92.80n 13 92.90n 14 93.40n 14
+ 93.50n 15 94.00n 15 94.10n 16 94.60n 16 94.70n 0 95.20n 0 95.30n 1 95.80n 1 95.90n 2
+ 96.40n 2 96.50n 3 97.00n 3 97.10n 4 97.60n 4 97.70n 5 98.20n 5 98.30n 6 98.80n 6 98.90n 7
+ 99.40n 7 99.50n 8 100.00n 8 100.10n 9 100.60n 9 100.70n 10 101.20n 10 101.30n 11 101.80n 11
+ 101.90n 12 102.40n 12 102.50n 13 103.00n 13 103.10n 14 103.60n 14 103.70n 15 104.20n 15
+ 104.30n 16 104.80n 16 104.90n 0 105.40n 0 105.50n 1 106.00n 1 106.10n 2 106.60n 2 106.70n 3
+ 107.20n 3 107.30n 4 107.80n 4 107.90n 5 108.40n 5 108.50n 6 109.00n 6 109.10n 7 109.60n 7
+ 109.70n 8 110.20n 8 110.30n 9 110.80n 9 110.90n 10 111.40n 10 111.50n 11 112.00n 11
+ 112.10n 12 112.60n 12 112.70n 13 113.20n 13 113.30n 14 113.80n 14 113.90n 15 114.40n 15
+ 114.50n 16 115.00n 16 115.10n 17 115.60n 17 115.70n 0 116.20n 0 116.30n 1 116.80n 1
+ 116.90n 2 117.40n 2 117.50n 3 118.00n 3 118.10n 4 118.60n 4 118.70n 5 119.20n 5 119.30n 6
+ 119.80n 6 119.90n 7 120.40n 7 120.50n 8 121.00n 8 121.10n 9 121.60n 9 121.70n 10 122.20n 10
+ 122.30n 11 122.80n 11 122.90n 12 123.40n 12 123.50n 13 124.00n 13 124.10n 14 124.60n 14
+ 124.70n 15 125.20n 15 125.30n 16 125.80n 16 125.90n 17 126.40n 17 126.50n 0 127.00n 0
+ 127.10n 1 127.60n 1 127.70n 2 128.20n 2 128.30n 3 128.80n 3 128.90n 4 129.40n 4 129.50n 5
+ 130.00n 5 130.10n 6 130.60n 6 130.70n 7 131.20n 7 131.30n 8 131.80n 8 131.90n 9 132.40n 9
+ 132.50n 10 133.00n 10 133.10n 11 133.60n 11 133.70n 12 134.20n 12 134.30n 13 134.80n 13
+ 134.90n 14 135.40n 14 135.50n 15 136.00n 15 136.10n 16 136.60n 16 136.70n 17 137.20n 17
+ 137.30n 18 137.80n 18 137.90n 0 138.40n 0 138.50n 1 139.00n 1 139.10n 2 139.60n 2 139.70n 3
+ 140.20n 3 140.30n 4 140.80n 4 140.90n 5 141.40n 5 141.50n 6 142.00n 6 142.10n 7 142.60n 7
+ 142.70n 8 143.20n 8 143.30n 9 143.80n 9 143.90n 10 144.40n 10 144.50n 11 145.00n 11
+ 145.10n 12 145.60n 12 145.70n 13 146.20n 13 146.30n 14 146.80n 14 146.90n 15 147.40n 15
+ 147.50n 16 148.00n 16 148.10n 17 148.60n 17 148.70n 18 149.20n 18 149.30n 0 149.80n 0
+ 149.90n 1 150.40n 1 150.50n 2 151.00n 2 151.10n 3 151.60n 3 151.70n 4 152.20n 4 152.30n 5
+ 152.80n 5 152.90n 6 153.40n 6 153.50n 7 154.00n 7 154.10n 8 154.60n 8 154.70n 9 155.20n 9
+ 155.30n 10 155.80n 10 155.90n 11 156.40n 11 156.50n 12 157.00n 12 157.10n 13 157.60n 13
+ 157.70n 14 158.20n 14 158.30n 15 158.80n 15 158.90n 16 159.40n 16 159.50n 17 160.00n 17
+ 160.10n 18 160.60n 18 160.70n 19 161.20n 19 161.30n 0 161.80n 0 161.90n 1 162.40n 1
+ 162.50n 2 163.00n 2 163.10n 3 163.60n 3 163.70n 4 164.20n 4 164.30n 5 164.80n 5 164.90n 6
+ 165.40n 6 165.50n 7 166.00n 7 166.10n 8 166.60n 8 166.70n 9 167.20n 9 167.30n 10 167.80n 10
+ 167.90n 11 168.40n 11 168.50n 12 169.00n 12 169.10n 13 169.60n 13 169.70n 14 170.20n 14
+ 170.30n 15 170.80n 15 170.90n 16 171.40n 16 171.50n 17 172.00n 17 172.10n 18 172.60n 18
+ 172.70n 19 173.20n 19 173.30n 0 173.80n 0 173.90n 1 174.40n 1 174.50n 2 175.00n 2 175.10n 3
+ 175.60n 3 175.70n 4 176.20n 4 176.30n 5 176.80n 5 176.90n 6 177.40n 6 177.50n 7 178.00n 7
+ 178.10n 8 178.60n 8 178.70n 9 179.20n 9 179.30n 10 179.80n 10 179.90n 11 180.40n 11
+ 180.50n 12 181.00n 12 181.10n 13 181.60n 13 181.70n 14 182.20n 14 182.30n 15 182.80n 15
+ 182.90n 16 183.40n 16 183.50n 17 184.00n 17 184.10n 18 184.60n 18 184.70n 19 185.20n 19
+ 185.30n 20 185.80n 20 185.90n 0 186.40n 0 186.50n 1 187.00n 1 187.10n 2 187.60n 2 187.70n 3
+ 188.20n 3 188.30n 4 188.80n 4 188.90n 5 189.40n 5 189.50n 6 190.00n 6 190.10n 7 190.60n 7
+ 190.70n 8 191.20n 8 191.30n 9 191.80n 9 191.90n 10 192.40n 10 192.50n 11 193.00n 11
+ 193.10n 12 193.60n 12 193.70n 13 194.20n 13 194.30n 14 194.80n 14 194.90n 15 195.40n 15
+ 195.50n 16 196.00n 16 196.10n 17 196.60n 17 196.70n 18 197.20n 18 197.30n 19 197.80n 19
+ 197.90n 20 198.40n 20 198.50n 0 199.00n 0 199.10n 1 199.60n 1 199.70n 2 200.20n 2 200.30n 3
+ 200.80n 3 200.90n 4 201.40n 4 201.50n 5 202.00n 5 202.10n 6 202.60n 6 202.70n 7 203.20n 7
+ 203.30n 8 203.80n 8 203.90n 9 204.40n 9 204.50n 10 205.00n 10 205.10n 11 205.60n 11
+ 205.70n 12 206.20n 12 206.30n 13 206.80n 13 206.90n 14 207.40n 14 207.50n 15 208.00n 15
+ 208.10n 16 208.60n 16 208.70n 17 209.20n 17 209.30n 18 209.80n 18 209.90n 19 210.40n 19
+ 210.50n 20 211.00n 20 211.10n 21)
bcode_n code_n 0 v = v(sweep) > 0.5 ? v(legs_sweep) : v(legs_fixed)
bcode_d code_d 0 v = v(sweep) > 0.5 ? v(post_sweep) : v(post_fixed)
bup0 up[0] 0 v = {vdd}*min(max(v(code_n) - 0, 0), 1)
bup1 up[1] 0 v = {vdd}*min(max(v(code_n) - 1, 0), 1)
bup2 up[2] 0 v = {vdd}*min(max(v(code_n) - 2, 0), 1)
bup3 up[3] 0 v = {vdd}*min(max(v(code_n) - 3, 0), 1)
bup4 up[4] 0 v = {vdd}*min(max(v(code_n) - 4, 0), 1)
bup5 up[5] 0 v = {vdd}*min(max(v(code_n) - 5, 0), 1)
bup6 up[6] 0 v = {vdd}*min(max(v(code_n) - 6, 0), 1)
bup7 up[7] 0 v = {vdd}*min(max(v(code_n) - 7, 0), 1)
bup8 up[8] 0 v = {vdd}*min(max(v(code_n) - 8, 0), 1)
bup9 up[9] 0 v = {vdd}*min(max(v(code_n) - 9, 0), 1)
bup10 up[10] 0 v = {vdd}*min(max(v(code_n) - 10, 0), 1)
bup11 up[11] 0 v = {vdd}*min(max(v(code_n) - 11, 0), 1)
bup12 up[12] 0 v = {vdd}*min(max(v(code_n) - 12, 0), 1)
bup13 up[13] 0 v = {vdd}*min(max(v(code_n) - 13, 0), 1)
bup14 up[14] 0 v = {vdd}*min(max(v(code_n) - 14, 0), 1)
bup15 up[15] 0 v = {vdd}*min(max(v(code_n) - 15, 0), 1)
bup16 up[16] 0 v = {vdd}*min(max(v(code_n) - 16, 0), 1)
bup17 up[17] 0 v = {vdd}*min(max(v(code_n) - 17, 0), 1)
bup18 up[18] 0 v = {vdd}*min(max(v(code_n) - 18, 0), 1)
bup19 up[19] 0 v = {vdd}*min(max(v(code_n) - 19, 0), 1)
bup20 up[20] 0 v = {vdd}*min(max(v(code_n) - 20, 0), 1)
bup21 up[21] 0 v = {vdd}*min(max(v(code_n) - 21, 0), 1)
bup22 up[22] 0 v = {vdd}*min(max(v(code_n) - 22, 0), 1)
bup23 up[23] 0 v = {vdd}*min(max(v(code_n) - 23, 0), 1)
bup24 up[24] 0 v = {vdd}*min(max(v(code_n) - 24, 0), 1)
bup25 up[25] 0 v = {vdd}*min(max(v(code_n) - 25, 0), 1)
bup26 up[26] 0 v = {vdd}*min(max(v(code_n) - 26, 0), 1)
bup27 up[27] 0 v = {vdd}*min(max(v(code_n) - 27, 0), 1)
bup28 up[28] 0 v = {vdd}*min(max(v(code_n) - 28, 0), 1)
bup29 up[29] 0 v = {vdd}*min(max(v(code_n) - 29, 0), 1)
bup30 up[30] 0 v = {vdd}*min(max(v(code_n) - 30, 0), 1)
bup31 up[31] 0 v = {vdd}*min(max(v(code_n) - 31, 0), 1)
bup32 up[32] 0 v = {vdd}*min(max(v(code_n) - 32, 0), 1)
bup33 up[33] 0 v = {vdd}*min(max(v(code_n) - 33, 0), 1)
bup34 up[34] 0 v = {vdd}*min(max(v(code_n) - 34, 0), 1)
bup35 up[35] 0 v = {vdd}*min(max(v(code_n) - 35, 0), 1)
bup36 up[36] 0 v = {vdd}*min(max(v(code_n) - 36, 0), 1)
bup37 up[37] 0 v = {vdd}*min(max(v(code_n) - 37, 0), 1)
bup38 up[38] 0 v = {vdd}*min(max(v(code_n) - 38, 0), 1)
bup39 up[39] 0 v = {vdd}*min(max(v(code_n) - 39, 0), 1)
bup40 up[40] 0 v = {vdd}*min(max(v(code_n) - 40, 0), 1)
bup41 up[41] 0 v = {vdd}*min(max(v(code_n) - 41, 0), 1)
bup42 up[42] 0 v = {vdd}*min(max(v(code_n) - 42, 0), 1)
bup43 up[43] 0 v = {vdd}*min(max(v(code_n) - 43, 0), 1)
bup44 up[44] 0 v = {vdd}*min(max(v(code_n) - 44, 0), 1)
bup45 up[45] 0 v = {vdd}*min(max(v(code_n) - 45, 0), 1)
bup46 up[46] 0 v = {vdd}*min(max(v(code_n) - 46, 0), 1)
bup47 up[47] 0 v = {vdd}*min(max(v(code_n) - 47, 0), 1)
bup48 up[48] 0 v = {vdd}*min(max(v(code_n) - 48, 0), 1)
bup49 up[49] 0 v = {vdd}*min(max(v(code_n) - 49, 0), 1)
bup50 up[50] 0 v = {vdd}*min(max(v(code_n) - 50, 0), 1)
bup51 up[51] 0 v = {vdd}*min(max(v(code_n) - 51, 0), 1)
bup52 up[52] 0 v = {vdd}*min(max(v(code_n) - 52, 0), 1)
bup53 up[53] 0 v = {vdd}*min(max(v(code_n) - 53, 0), 1)
bup54 up[54] 0 v = {vdd}*min(max(v(code_n) - 54, 0), 1)
bup55 up[55] 0 v = {vdd}*min(max(v(code_n) - 55, 0), 1)
bup56 up[56] 0 v = {vdd}*min(max(v(code_n) - 56, 0), 1)
bup57 up[57] 0 v = {vdd}*min(max(v(code_n) - 57, 0), 1)
bup58 up[58] 0 v = {vdd}*min(max(v(code_n) - 58, 0), 1)
bup59 up[59] 0 v = {vdd}*min(max(v(code_n) - 59, 0), 1)
bup60 up[60] 0 v = {vdd}*min(max(v(code_n) - 60, 0), 1)
bup61 up[61] 0 v = {vdd}*min(max(v(code_n) - 61, 0), 1)
bup62 up[62] 0 v = {vdd}*min(max(v(code_n) - 62, 0), 1)
bup63 up[63] 0 v = {vdd}*min(max(v(code_n) - 63, 0), 1)
bdown0 down[0] 0 v = {vdd}*min(max(v(code_n) - 0, 0), 1)
bdown1 down[1] 0 v = {vdd}*min(max(v(code_n) - 1, 0), 1)
bdown2 down[2] 0 v = {vdd}*min(max(v(code_n) - 2, 0), 1)
bdown3 down[3] 0 v = {vdd}*min(max(v(code_n) - 3, 0), 1)
bdown4 down[4] 0 v = {vdd}*min(max(v(code_n) - 4, 0), 1)
bdown5 down[5] 0 v = {vdd}*min(max(v(code_n) - 5, 0), 1)
bdown6 down[6] 0 v = {vdd}*min(max(v(code_n) - 6, 0), 1)
bdown7 down[7] 0 v = {vdd}*min(max(v(code_n) - 7, 0), 1)
bdown8 down[8] 0 v = {vdd}*min(max(v(code_n) - 8, 0), 1)
bdown9 down[9] 0 v = {vdd}*min(max(v(code_n) - 9, 0), 1)
bdown10 down[10] 0 v = {vdd}*min(max(v(code_n) - 10, 0), 1)
bdown11 down[11] 0 v = {vdd}*min(max(v(code_n) - 11, 0), 1)
bdown12 down[12] 0 v = {vdd}*min(max(v(code_n) - 12, 0), 1)
bdown13 down[13] 0 v = {vdd}*min(max(v(code_n) - 13, 0), 1)
bdown14 down[14] 0 v = {vdd}*min(max(v(code_n) - 14, 0), 1)
bdown15 down[15] 0 v = {vdd}*min(max(v(code_n) - 15, 0), 1)
bdown16 down[16] 0 v = {vdd}*min(max(v(code_n) - 16, 0), 1)
bdown17 down[17] 0 v = {vdd}*min(max(v(code_n) - 17, 0), 1)
bdown18 down[18] 0 v = {vdd}*min(max(v(code_n) - 18, 0), 1)
bdown19 down[19] 0 v = {vdd}*min(max(v(code_n) - 19, 0), 1)
bdown20 down[20] 0 v = {vdd}*min(max(v(code_n) - 20, 0), 1)
bdown21 down[21] 0 v = {vdd}*min(max(v(code_n) - 21, 0), 1)
bdown22 down[22] 0 v = {vdd}*min(max(v(code_n) - 22, 0), 1)
bdown23 down[23] 0 v = {vdd}*min(max(v(code_n) - 23, 0), 1)
bdown24 down[24] 0 v = {vdd}*min(max(v(code_n) - 24, 0), 1)
bdown25 down[25] 0 v = {vdd}*min(max(v(code_n) - 25, 0), 1)
bdown26 down[26] 0 v = {vdd}*min(max(v(code_n) - 26, 0), 1)
bdown27 down[27] 0 v = {vdd}*min(max(v(code_n) - 27, 0), 1)
bdown28 down[28] 0 v = {vdd}*min(max(v(code_n) - 28, 0), 1)
bdown29 down[29] 0 v = {vdd}*min(max(v(code_n) - 29, 0), 1)
bdown30 down[30] 0 v = {vdd}*min(max(v(code_n) - 30, 0), 1)
bdown31 down[31] 0 v = {vdd}*min(max(v(code_n) - 31, 0), 1)
bdown32 down[32] 0 v = {vdd}*min(max(v(code_n) - 32, 0), 1)
bdown33 down[33] 0 v = {vdd}*min(max(v(code_n) - 33, 0), 1)
bdown34 down[34] 0 v = {vdd}*min(max(v(code_n) - 34, 0), 1)
bdown35 down[35] 0 v = {vdd}*min(max(v(code_n) - 35, 0), 1)
bdown36 down[36] 0 v = {vdd}*min(max(v(code_n) - 36, 0), 1)
bdown37 down[37] 0 v = {vdd}*min(max(v(code_n) - 37, 0), 1)
bdown38 down[38] 0 v = {vdd}*min(max(v(code_n) - 38, 0), 1)
bdown39 down[39] 0 v = {vdd}*min(max(v(code_n) - 39, 0), 1)
bdown40 down[40] 0 v = {vdd}*min(max(v(code_n) - 40, 0), 1)
bdown41 down[41] 0 v = {vdd}*min(max(v(code_n) - 41, 0), 1)
bdown42 down[42] 0 v = {vdd}*min(max(v(code_n) - 42, 0), 1)
bdown43 down[43] 0 v = {vdd}*min(max(v(code_n) - 43, 0), 1)
bdown44 down[44] 0 v = {vdd}*min(max(v(code_n) - 44, 0), 1)
bdown45 down[45] 0 v = {vdd}*min(max(v(code_n) - 45, 0), 1)
bdown46 down[46] 0 v = {vdd}*min(max(v(code_n) - 46, 0), 1)
bdown47 down[47] 0 v = {vdd}*min(max(v(code_n) - 47, 0), 1)
bdown48 down[48] 0 v = {vdd}*min(max(v(code_n) - 48, 0), 1)
bdown49 down[49] 0 v = {vdd}*min(max(v(code_n) - 49, 0), 1)
bdown50 down[50] 0 v = {vdd}*min(max(v(code_n) - 50, 0), 1)
bdown51 down[51] 0 v = {vdd}*min(max(v(code_n) - 51, 0), 1)
bdown52 down[52] 0 v = {vdd}*min(max(v(code_n) - 52, 0), 1)
bdown53 down[53] 0 v = {vdd}*min(max(v(code_n) - 53, 0), 1)
bdown54 down[54] 0 v = {vdd}*min(max(v(code_n) - 54, 0), 1)
bdown55 down[55] 0 v = {vdd}*min(max(v(code_n) - 55, 0), 1)
bdown56 down[56] 0 v = {vdd}*min(max(v(code_n) - 56, 0), 1)
bdown57 down[57] 0 v = {vdd}*min(max(v(code_n) - 57, 0), 1)
bdown58 down[58] 0 v = {vdd}*min(max(v(code_n) - 58, 0), 1)
bdown59 down[59] 0 v = {vdd}*min(max(v(code_n) - 59, 0), 1)
bdown60 down[60] 0 v = {vdd}*min(max(v(code_n) - 60, 0), 1)
bdown61 down[61] 0 v = {vdd}*min(max(v(code_n) - 61, 0), 1)
bdown62 down[62] 0 v = {vdd}*min(max(v(code_n) - 62, 0), 1)
bdown63 down[63] 0 v = {vdd}*min(max(v(code_n) - 63, 0), 1)
btap0 tap[0] 0 v = {vdd}*min(max(v(code_d) - 0, 0), 1)
btap1 tap[1] 0 v = {vdd}*min(max(v(code_d) - 1, 0), 1)
btap2 tap[2] 0 v = {vdd}*min(max(v(code_d) - 2, 0), 1)
btap3 tap[3] 0 v = {vdd}*min(max(v(code_d) - 3, 0), 1)
btap4 tap[4] 0 v = {vdd}*min(max(v(code_d) - 4, 0), 1)
btap5 tap[5] 0 v = {vdd}*min(max(v(code_d) - 5, 0), 1)
btap6 tap[6] 0 v = {vdd}*min(max(v(code_d) - 6, 0), 1)
btap7 tap[7] 0 v = {vdd}*min(max(v(code_d) - 7, 0), 1)
btap8 tap[8] 0 v = {vdd}*min(max(v(code_d) - 8, 0), 1)
btap9 tap[9] 0 v = {vdd}*min(max(v(code_d) - 9, 0), 1)
btap10 tap[10] 0 v = {vdd}*min(max(v(code_d) - 10, 0), 1)
btap11 tap[11] 0 v = {vdd}*min(max(v(code_d) - 11, 0), 1)
btap12 tap[12] 0 v = {vdd}*min(max(v(code_d) - 12, 0), 1)
btap13 tap[13] 0 v = {vdd}*min(max(v(code_d) - 13, 0), 1)
btap14 tap[14] 0 v = {vdd}*min(max(v(code_d) - 14, 0), 1)
btap15 tap[15] 0 v = {vdd}*min(max(v(code_d) - 15, 0), 1)
btap16 tap[16] 0 v = {vdd}*min(max(v(code_d) - 16, 0), 1)
btap17 tap[17] 0 v = {vdd}*min(max(v(code_d) - 17, 0), 1)
btap18 tap[18] 0 v = {vdd}*min(max(v(code_d) - 18, 0), 1)
btap19 tap[19] 0 v = {vdd}*min(max(v(code_d) - 19, 0), 1)
btap20 tap[20] 0 v = {vdd}*min(max(v(code_d) - 20, 0), 1)
btap21 tap[21] 0 v = {vdd}*min(max(v(code_d) - 21, 0), 1)
btap22 tap[22] 0 v = {vdd}*min(max(v(code_d) - 22, 0), 1)
btap23 tap[23] 0 v = {vdd}*min(max(v(code_d) - 23, 0), 1)
btap24 tap[24] 0 v = {vdd}*min(max(v(code_d) - 24, 0), 1)
btap25 tap[25] 0 v = {vdd}*min(max(v(code_d) - 25, 0), 1)
btap26 tap[26] 0 v = {vdd}*min(max(v(code_d) - 26, 0), 1)
btap27 tap[27] 0 v = {vdd}*min(max(v(code_d) - 27, 0), 1)
btap28 tap[28] 0 v = {vdd}*min(max(v(code_d) - 28, 0), 1)
btap29 tap[29] 0 v = {vdd}*min(max(v(code_d) - 29, 0), 1)
btap30 tap[30] 0 v = {vdd}*min(max(v(code_d) - 30, 0), 1)
btap31 tap[31] 0 v = {vdd}*min(max(v(code_d) - 31, 0), 1)
btap32 tap[32] 0 v = {vdd}*min(max(v(code_d) - 32, 0), 1)
btap33 tap[33] 0 v = {vdd}*min(max(v(code_d) - 33, 0), 1)
btap34 tap[34] 0 v = {vdd}*min(max(v(code_d) - 34, 0), 1)
btap35 tap[35] 0 v = {vdd}*min(max(v(code_d) - 35, 0), 1)
btap36 tap[36] 0 v = {vdd}*min(max(v(code_d) - 36, 0), 1)
btap37 tap[37] 0 v = {vdd}*min(max(v(code_d) - 37, 0), 1)
btap38 tap[38] 0 v = {vdd}*min(max(v(code_d) - 38, 0), 1)
btap39 tap[39] 0 v = {vdd}*min(max(v(code_d) - 39, 0), 1)
btap40 tap[40] 0 v = {vdd}*min(max(v(code_d) - 40, 0), 1)
btap41 tap[41] 0 v = {vdd}*min(max(v(code_d) - 41, 0), 1)
btap42 tap[42] 0 v = {vdd}*min(max(v(code_d) - 42, 0), 1)
btap43 tap[43] 0 v = {vdd}*min(max(v(code_d) - 43, 0), 1)
btap44 tap[44] 0 v = {vdd}*min(max(v(code_d) - 44, 0), 1)
btap45 tap[45] 0 v = {vdd}*min(max(v(code_d) - 45, 0), 1)
btap46 tap[46] 0 v = {vdd}*min(max(v(code_d) - 46, 0), 1)
btap47 tap[47] 0 v = {vdd}*min(max(v(code_d) - 47, 0), 1)
btap48 tap[48] 0 v = {vdd}*min(max(v(code_d) - 48, 0), 1)
btap49 tap[49] 0 v = {vdd}*min(max(v(code_d) - 49, 0), 1)
btap50 tap[50] 0 v = {vdd}*min(max(v(code_d) - 50, 0), 1)
btap51 tap[51] 0 v = {vdd}*min(max(v(code_d) - 51, 0), 1)
btap52 tap[52] 0 v = {vdd}*min(max(v(code_d) - 52, 0), 1)
btap53 tap[53] 0 v = {vdd}*min(max(v(code_d) - 53, 0), 1)
btap54 tap[54] 0 v = {vdd}*min(max(v(code_d) - 54, 0), 1)
btap55 tap[55] 0 v = {vdd}*min(max(v(code_d) - 55, 0), 1)
btap56 tap[56] 0 v = {vdd}*min(max(v(code_d) - 56, 0), 1)
btap57 tap[57] 0 v = {vdd}*min(max(v(code_d) - 57, 0), 1)
btap58 tap[58] 0 v = {vdd}*min(max(v(code_d) - 58, 0), 1)
btap59 tap[59] 0 v = {vdd}*min(max(v(code_d) - 59, 0), 1)
btap60 tap[60] 0 v = {vdd}*min(max(v(code_d) - 60, 0), 1)
btap61 tap[61] 0 v = {vdd}*min(max(v(code_d) - 61, 0), 1)
btap62 tap[62] 0 v = {vdd}*min(max(v(code_d) - 62, 0), 1)
btap63 tap[63] 0 v = {vdd}*min(max(v(code_d) - 63, 0), 1)

xside_p p_main p_post
+ tap[63] tap[62] tap[61] tap[60] tap[59] tap[58] tap[57] tap[56] tap[55] tap[54] tap[53] tap[52] tap[51] tap[50] tap[49] tap[48] tap[47] tap[46] tap[45] tap[44] tap[43] tap[42] tap[41] tap[40] tap[39] tap[38] tap[37] tap[36] tap[35] tap[34] tap[33] tap[32] tap[31] tap[30] tap[29] tap[28] tap[27] tap[26] tap[25] tap[24] tap[23] tap[22] tap[21] tap[20] tap[19] tap[18] tap[17] tap[16] tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+ up[63] up[62] up[61] up[60] up[59] up[58] up[57] up[56] up[55] up[54] up[53] up[52] up[51] up[50] up[49] up[48] up[47] up[46] up[45] up[44] up[43] up[42] up[41] up[40] up[39] up[38] up[37] up[36] up[35] up[34] up[33] up[32] up[31] up[30] up[29] up[28] up[27] up[26] up[25] up[24] up[23] up[22] up[21] up[20] up[19] up[18] up[17] up[16] up[15] up[14] up[13] up[12] up[11] up[10] up[9] up[8] up[7] up[6] up[5] up[4] up[3] up[2] up[1] up[0]
+ down[63] down[62] down[61] down[60] down[59] down[58] down[57] down[56] down[55] down[54] down[53] down[52] down[51] down[50] down[49] down[48] down[47] down[46] down[45] down[44] down[43] down[42] down[41] down[40] down[39] down[38] down[37] down[36] down[35] down[34] down[33] down[32] down[31] down[30] down[29] down[28] down[27] down[26] down[25] down[24] down[23] down[22] down[21] down[20] down[19] down[18] down[17] down[16] down[15] down[14] down[13] down[12] down[11] down[10] down[9] down[8] down[7] down[6] down[5] down[4] down[3] down[2] down[1] down[0]
+ pad_p supply 0 driver_side
xside_n n_main n_post
+ tap[63] tap[62] tap[61] tap[60] tap[59] tap[58] tap[57] tap[56] tap[55] tap[54] tap[53] tap[52] tap[51] tap[50] tap[49] tap[48] tap[47] tap[46] tap[45] tap[44] tap[43] tap[42] tap[41] tap[40] tap[39] tap[38] tap[37] tap[36] tap[35] tap[34] tap[33] tap[32] tap[31] tap[30] tap[29] tap[28] tap[27] tap[26] tap[25] tap[24] tap[23] tap[22] tap[21] tap[20] tap[19] tap[18] tap[17] tap[16] tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+ up[63] up[62] up[61] up[60] up[59] up[58] up[57] up[56] up[55] up[54] up[53] up[52] up[51] up[50] up[49] up[48] up[47] up[46] up[45] up[44] up[43] up[42] up[41] up[40] up[39] up[38] up[37] up[36] up[35] up[34] up[33] up[32] up[31] up[30] up[29] up[28] up[27] up[26] up[25] up[24] up[23] up[22] up[21] up[20] up[19] up[18] up[17] up[16] up[15] up[14] up[13] up[12] up[11] up[10] up[9] up[8] up[7] up[6] up[5] up[4] up[3] up[2] up[1] up[0]
+ down[63] down[62] down[61] down[60] down[59] down[58] down[57] down[56] down[55] down[54] down[53] down[52] down[51] down[50] down[49] down[48] down[47] down[46] down[45] down[44] down[43] down[42] down[41] down[40] down[39] down[38] down[37] down[36] down[35] down[34] down[33] down[32] down[31] down[30] down[29] down[28] down[27] down[26] down[25] down[24] down[23] down[22] down[21] down[20] down[19] down[18] down[17] down[16] down[15] down[14] down[13] down[12] down[11] down[10] down[9] down[8] down[7] down[6] down[5] down[4] down[3] down[2] down[1] down[0]
+ pad_n supply 0 driver_side

.option klu bypass=1

.control
set num_threads=1

* return loss at 48 legs, P high and N low
op
ac dec 20 10meg 1g
let reflection = 2*(v(pad_p) - v(pad_n)) - 1
let return_loss = -db(reflection)
meas ac return_loss_db min return_loss from=10meg to=1g

* tap delay
* All 48 legs on the main tap, then all on the post tap. Each delay runs from
* the side's input at VDD/2 to its pad at the middle of the pad's own swing.
alter vmode dc=1
save v(p_main) v(p_post) v(n_main) v(n_post) v(pad_p) v(pad_n) v(supply)
tran 5p 3n
let half = v(supply)[0]/2
meas tran p_high max v(pad_p) from=1.2n to=3n
meas tran p_low min v(pad_p) from=1.2n to=3n
meas tran n_high max v(pad_n) from=1.2n to=3n
meas tran n_low min v(pad_n) from=1.2n to=3n
let p_middle = (p_high + p_low)/2
let n_middle = (n_high + n_low)/2
set half_level = "$&half"
set p_level = "$&p_middle"
set n_level = "$&n_middle"
meas tran main_p_rise trig v(p_main) val=$half_level rise=2 targ v(pad_p) val=$p_level rise=2
meas tran main_p_fall trig v(p_main) val=$half_level fall=2 targ v(pad_p) val=$p_level fall=2
meas tran main_n_rise trig v(n_main) val=$half_level rise=2 targ v(pad_n) val=$n_level rise=2
meas tran main_n_fall trig v(n_main) val=$half_level fall=2 targ v(pad_n) val=$n_level fall=2
* Vectors die with their plot, so the delays travel as shell variables.
set main_p_rise = "$&main_p_rise"
set main_p_fall = "$&main_p_fall"
set main_n_rise = "$&main_n_rise"
set main_n_fall = "$&main_n_fall"

alter vpost_fixed dc=48
tran 5p 3n
meas tran post_p_rise trig v(p_post) val=$half_level rise=2 targ v(pad_p) val=$p_level rise=2
meas tran post_p_fall trig v(p_post) val=$half_level fall=2 targ v(pad_p) val=$p_level fall=2
meas tran post_n_rise trig v(n_post) val=$half_level rise=2 targ v(pad_n) val=$n_level rise=2
meas tran post_n_fall trig v(n_post) val=$half_level fall=2 targ v(pad_n) val=$n_level fall=2
let skew = vector(4)
let skew[0] = abs(post_p_rise - $main_p_rise)
let skew[1] = abs(post_p_fall - $main_p_fall)
let skew[2] = abs(post_n_rise - $main_n_rise)
let skew[3] = abs(post_n_fall - $main_n_fall)
let tap_skew_ps = vecmax(skew)*1e12
let main_delay_ps = $main_p_rise*1e12
print main_delay_ps tap_skew_ps

* de-emphasis over the tap map
* At -40 C the kit's NMOS of 0.84 um or wider at 0.15 um, on with no current,
* puts ngspice's DC Newton into a cycle, and every point of a DC sweep fell
* back to gmin stepping (about 9 s a point at ff). The levels are therefore
* read from a transient through settled states, 0.1 ns before each step. The
* full level of N legs is the d = 0 state: at DC every enabled leg drives the
* same level whichever tap it follows.
alter vmode dc=0
alter vsweep dc=1
save v(pad_p) v(pad_n)
tran 0.1n 211.60n
linearize v(pad_p) v(pad_n)
let level = v(pad_p) - v(pad_n)
let deemphasis_max_db = 1000
let deemphasis_step_db = 0
let sample = 9
let legs = 40
while legs <= 60
  let full = level[sample]
  let largest = 0
  let previous = 0
  let post = 0
  while post <= floor((legs - 18)/2)
    let deemphasis = 20*log10(full/level[sample])
    if abs(deemphasis - previous) > deemphasis_step_db
      let deemphasis_step_db = abs(deemphasis - previous)
    end
    if deemphasis > largest
      let largest = deemphasis
    end
    let previous = deemphasis
    let sample = sample + 6
    let post = post + 1
  end
  if largest < deemphasis_max_db
    let deemphasis_max_db = largest
  end
  let legs = legs + 1
end
print deemphasis_max_db deemphasis_step_db
.endc
.end
