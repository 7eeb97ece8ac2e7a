* De-emphasis states that bind, for the driver bench, written by benches/driver_sweep.py;
* change the script and run it again rather than editing this file.
* 84 states of (up, down, d), each held 700 ps from 1 ns, with a 100 ps ramp between them.
* Each code is a sum of clipped ramps in time. Unlike a PWL source it sets no
* breakpoints, so the time step follows the truncation error instead of
* restarting small at every state, and unlike the B source's pwl() it has no
* rounded corners, so every code is exact while it is held.
bup_sweep up_sweep 0 v = 40
+ +1*min(max((time - 3.1e-09)/1e-10, 0), 1) +1*min(max((time - 5.9e-09)/1e-10, 0), 1) +1*min(max((time - 8.7e-09)/1e-10, 0), 1)
+ +1*min(max((time - 1.15e-08)/1e-10, 0), 1) +1*min(max((time - 1.43e-08)/1e-10, 0), 1) +1*min(max((time - 1.71e-08)/1e-10, 0), 1)
+ +1*min(max((time - 1.99e-08)/1e-10, 0), 1) +1*min(max((time - 2.27e-08)/1e-10, 0), 1) +1*min(max((time - 2.55e-08)/1e-10, 0), 1)
+ +1*min(max((time - 2.83e-08)/1e-10, 0), 1) +1*min(max((time - 3.11e-08)/1e-10, 0), 1) +1*min(max((time - 3.39e-08)/1e-10, 0), 1)
+ +1*min(max((time - 3.67e-08)/1e-10, 0), 1) +1*min(max((time - 3.95e-08)/1e-10, 0), 1) +1*min(max((time - 4.23e-08)/1e-10, 0), 1)
+ +1*min(max((time - 4.51e-08)/1e-10, 0), 1) +1*min(max((time - 4.79e-08)/1e-10, 0), 1) +1*min(max((time - 5.07e-08)/1e-10, 0), 1)
+ +1*min(max((time - 5.35e-08)/1e-10, 0), 1) +1*min(max((time - 5.63e-08)/1e-10, 0), 1)
bdown_sweep down_sweep 0 v = v(up_sweep)
bpost_sweep post_sweep 0 v = 0
+ +10*min(max((time - 1e-09)/1e-10, 0), 1) +1*min(max((time - 2.4e-09)/1e-10, 0), 1) -1*min(max((time - 3.8e-09)/1e-10, 0), 1)
+ -10*min(max((time - 4.5e-09)/1e-10, 0), 1) +11*min(max((time - 6.6e-09)/1e-10, 0), 1) +1*min(max((time - 8e-09)/1e-10, 0), 1)
+ -1*min(max((time - 9.4e-09)/1e-10, 0), 1) -11*min(max((time - 1.01e-08)/1e-10, 0), 1) +12*min(max((time - 1.22e-08)/1e-10, 0), 1)
+ +1*min(max((time - 1.36e-08)/1e-10, 0), 1) -1*min(max((time - 1.5e-08)/1e-10, 0), 1) -12*min(max((time - 1.57e-08)/1e-10, 0), 1)
+ +13*min(max((time - 1.78e-08)/1e-10, 0), 1) +1*min(max((time - 1.92e-08)/1e-10, 0), 1) -1*min(max((time - 2.06e-08)/1e-10, 0), 1)
+ -13*min(max((time - 2.13e-08)/1e-10, 0), 1) +14*min(max((time - 2.34e-08)/1e-10, 0), 1) +1*min(max((time - 2.48e-08)/1e-10, 0), 1)
+ -1*min(max((time - 2.62e-08)/1e-10, 0), 1) -14*min(max((time - 2.69e-08)/1e-10, 0), 1) +15*min(max((time - 2.9e-08)/1e-10, 0), 1)
+ +1*min(max((time - 3.04e-08)/1e-10, 0), 1) -1*min(max((time - 3.18e-08)/1e-10, 0), 1) -15*min(max((time - 3.25e-08)/1e-10, 0), 1)
+ +16*min(max((time - 3.46e-08)/1e-10, 0), 1) +1*min(max((time - 3.6e-08)/1e-10, 0), 1) -1*min(max((time - 3.74e-08)/1e-10, 0), 1)
+ -16*min(max((time - 3.81e-08)/1e-10, 0), 1) +17*min(max((time - 4.02e-08)/1e-10, 0), 1) +1*min(max((time - 4.16e-08)/1e-10, 0), 1)
+ -1*min(max((time - 4.3e-08)/1e-10, 0), 1) -17*min(max((time - 4.37e-08)/1e-10, 0), 1) +18*min(max((time - 4.58e-08)/1e-10, 0), 1)
+ +1*min(max((time - 4.72e-08)/1e-10, 0), 1) -1*min(max((time - 4.86e-08)/1e-10, 0), 1) -18*min(max((time - 4.93e-08)/1e-10, 0), 1)
+ +19*min(max((time - 5.14e-08)/1e-10, 0), 1) +1*min(max((time - 5.28e-08)/1e-10, 0), 1) -1*min(max((time - 5.42e-08)/1e-10, 0), 1)
+ -19*min(max((time - 5.49e-08)/1e-10, 0), 1) +20*min(max((time - 5.7e-08)/1e-10, 0), 1) +1*min(max((time - 5.84e-08)/1e-10, 0), 1)
