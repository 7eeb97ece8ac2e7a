* Edge run codes of the driver_edges bench, written by benches/driver_sweep.py;
* change the script and run it again rather than editing this file.
* (40, 0) from the operating point, (48, 0) from 0.2 ns, every leg on post from 4.5 ns,
* then 8 tap-map states, each from 8 ns + 3.5 ns times its index, read from 750 ps after its change for 2 ns,
* each change a 100 ps ramp with no breakpoints.
bcode_n code_n 0 v = 40
+ +8*min(max((time - 2e-10)/1e-10, 0), 1) -8*min(max((time - 8e-09)/1e-10, 0), 1) +4*min(max((time - 1.5e-08)/1e-10, 0), 1)
+ +4*min(max((time - 1.85e-08)/1e-10, 0), 1) +4*min(max((time - 2.2e-08)/1e-10, 0), 1) +4*min(max((time - 2.55e-08)/1e-10, 0), 1)
+ +4*min(max((time - 2.9e-08)/1e-10, 0), 1)
bcode_d code_d 0 v = 0
+ +48*min(max((time - 4.5e-09)/1e-10, 0), 1) -47*min(max((time - 8e-09)/1e-10, 0), 1) +7*min(max((time - 1.15e-08)/1e-10, 0), 1)
+ +1*min(max((time - 1.5e-08)/1e-10, 0), 1) +4*min(max((time - 1.85e-08)/1e-10, 0), 1) +3*min(max((time - 2.2e-08)/1e-10, 0), 1)
+ +1*min(max((time - 2.55e-08)/1e-10, 0), 1) +3*min(max((time - 2.9e-08)/1e-10, 0), 1) +1*min(max((time - 3.25e-08)/1e-10, 0), 1)
