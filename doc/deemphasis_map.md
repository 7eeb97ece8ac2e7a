# De-emphasis over the whole tap map

Written by scripts/deemphasis_map.py (make deemphasis-map) from one run of benches/driver_map.sp on transistors at tt; do not edit by hand.

Run: driver_map at tt by signoff sim on the tree 14e273e, 2026-12-21, 645 CPU s.

The driver bench reads its de-emphasis rows at d = 0 and the two largest d of each N. In this run the largest de-emphasis and the largest step of every N sit at its largest d, so those states bind.

| N | largest d | largest de-emphasis (dB) | at d | largest step (dB) | at d | first step (dB) |
|---|---|---|---|---|---|---|
| 40 | 11 | 6.926 | 11 | 0.913 | 11 | 0.445 |
| 41 | 11 | 6.670 | 11 | 0.872 | 11 | 0.431 |
| 42 | 12 | 7.347 | 12 | 0.914 | 12 | 0.422 |
| 43 | 12 | 7.084 | 12 | 0.874 | 12 | 0.411 |
| 44 | 13 | 7.750 | 13 | 0.917 | 13 | 0.406 |
| 45 | 13 | 7.476 | 13 | 0.868 | 13 | 0.395 |
| 46 | 14 | 8.136 | 14 | 0.914 | 14 | 0.387 |
| 47 | 14 | 7.852 | 14 | 0.869 | 14 | 0.377 |
| 48 | 15 | 8.506 | 15 | 0.911 | 15 | 0.369 |
| 49 | 15 | 8.215 | 15 | 0.870 | 15 | 0.361 |
| 50 | 16 | 8.857 | 16 | 0.912 | 16 | 0.351 |
| 51 | 16 | 8.559 | 16 | 0.863 | 16 | 0.346 |
| 52 | 17 | 9.195 | 17 | 0.917 | 17 | 0.338 |
| 53 | 17 | 8.893 | 17 | 0.869 | 17 | 0.332 |
| 54 | 18 | 9.531 | 18 | 0.920 | 18 | 0.330 |
| 55 | 18 | 9.216 | 18 | 0.867 | 18 | 0.321 |
| 56 | 19 | 9.846 | 19 | 0.918 | 19 | 0.315 |
| 57 | 19 | 9.525 | 19 | 0.871 | 19 | 0.310 |
| 58 | 20 | 10.142 | 20 | 0.913 | 20 | 0.302 |
| 59 | 20 | 9.824 | 20 | 0.870 | 20 | 0.297 |
| 60 | 21 | 10.437 | 21 | 0.914 | 21 | 0.293 |
