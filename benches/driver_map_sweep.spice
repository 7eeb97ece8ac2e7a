* The whole tap map, for the de-emphasis map run, written by benches/driver_sweep.py;
* change the script and run it again rather than editing this file.
* 352 states of (up, down, d), each held 700 ps from 1 ns, with a 100 ps ramp between them.
* Each code is a sum of clipped ramps in time. Unlike a PWL source it sets no
* breakpoints, so the time step follows the truncation error instead of
* restarting small at every state, and unlike the B source's pwl() it has no
* rounded corners, so every code is exact while it is held.
bup_sweep up_sweep 0 v = 40
+ +1*min(max((time - 8.7e-09)/1e-10, 0), 1) +1*min(max((time - 1.71e-08)/1e-10, 0), 1) +1*min(max((time - 2.62e-08)/1e-10, 0), 1)
+ +1*min(max((time - 3.53e-08)/1e-10, 0), 1) +1*min(max((time - 4.51e-08)/1e-10, 0), 1) +1*min(max((time - 5.49e-08)/1e-10, 0), 1)
+ +1*min(max((time - 6.54e-08)/1e-10, 0), 1) +1*min(max((time - 7.59e-08)/1e-10, 0), 1) +1*min(max((time - 8.71e-08)/1e-10, 0), 1)
+ +1*min(max((time - 9.83e-08)/1e-10, 0), 1) +1*min(max((time - 1.102e-07)/1e-10, 0), 1) +1*min(max((time - 1.221e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.347e-07)/1e-10, 0), 1) +1*min(max((time - 1.473e-07)/1e-10, 0), 1) +1*min(max((time - 1.606e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.739e-07)/1e-10, 0), 1) +1*min(max((time - 1.879e-07)/1e-10, 0), 1) +1*min(max((time - 2.019e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.166e-07)/1e-10, 0), 1) +1*min(max((time - 2.313e-07)/1e-10, 0), 1)
bdown_sweep down_sweep 0 v = v(up_sweep)
bpost_sweep post_sweep 0 v = 0
+ +1*min(max((time - 1e-09)/1e-10, 0), 1) +1*min(max((time - 1.7e-09)/1e-10, 0), 1) +1*min(max((time - 2.4e-09)/1e-10, 0), 1)
+ +1*min(max((time - 3.1e-09)/1e-10, 0), 1) +1*min(max((time - 3.8e-09)/1e-10, 0), 1) +1*min(max((time - 4.5e-09)/1e-10, 0), 1)
+ +1*min(max((time - 5.2e-09)/1e-10, 0), 1) +1*min(max((time - 5.9e-09)/1e-10, 0), 1) +1*min(max((time - 6.6e-09)/1e-10, 0), 1)
+ +1*min(max((time - 7.3e-09)/1e-10, 0), 1) +1*min(max((time - 8e-09)/1e-10, 0), 1) -1*min(max((time - 9.4e-09)/1e-10, 0), 1)
+ -1*min(max((time - 1.01e-08)/1e-10, 0), 1) -1*min(max((time - 1.08e-08)/1e-10, 0), 1) -1*min(max((time - 1.15e-08)/1e-10, 0), 1)
+ -1*min(max((time - 1.22e-08)/1e-10, 0), 1) -1*min(max((time - 1.29e-08)/1e-10, 0), 1) -1*min(max((time - 1.36e-08)/1e-10, 0), 1)
+ -1*min(max((time - 1.43e-08)/1e-10, 0), 1) -1*min(max((time - 1.5e-08)/1e-10, 0), 1) -1*min(max((time - 1.57e-08)/1e-10, 0), 1)
+ -1*min(max((time - 1.64e-08)/1e-10, 0), 1) +1*min(max((time - 1.78e-08)/1e-10, 0), 1) +1*min(max((time - 1.85e-08)/1e-10, 0), 1)
+ +1*min(max((time - 1.92e-08)/1e-10, 0), 1) +1*min(max((time - 1.99e-08)/1e-10, 0), 1) +1*min(max((time - 2.06e-08)/1e-10, 0), 1)
+ +1*min(max((time - 2.13e-08)/1e-10, 0), 1) +1*min(max((time - 2.2e-08)/1e-10, 0), 1) +1*min(max((time - 2.27e-08)/1e-10, 0), 1)
+ +1*min(max((time - 2.34e-08)/1e-10, 0), 1) +1*min(max((time - 2.41e-08)/1e-10, 0), 1) +1*min(max((time - 2.48e-08)/1e-10, 0), 1)
+ +1*min(max((time - 2.55e-08)/1e-10, 0), 1) -1*min(max((time - 2.69e-08)/1e-10, 0), 1) -1*min(max((time - 2.76e-08)/1e-10, 0), 1)
+ -1*min(max((time - 2.83e-08)/1e-10, 0), 1) -1*min(max((time - 2.9e-08)/1e-10, 0), 1) -1*min(max((time - 2.97e-08)/1e-10, 0), 1)
+ -1*min(max((time - 3.04e-08)/1e-10, 0), 1) -1*min(max((time - 3.11e-08)/1e-10, 0), 1) -1*min(max((time - 3.18e-08)/1e-10, 0), 1)
+ -1*min(max((time - 3.25e-08)/1e-10, 0), 1) -1*min(max((time - 3.32e-08)/1e-10, 0), 1) -1*min(max((time - 3.39e-08)/1e-10, 0), 1)
+ -1*min(max((time - 3.46e-08)/1e-10, 0), 1) +1*min(max((time - 3.6e-08)/1e-10, 0), 1) +1*min(max((time - 3.67e-08)/1e-10, 0), 1)
+ +1*min(max((time - 3.74e-08)/1e-10, 0), 1) +1*min(max((time - 3.81e-08)/1e-10, 0), 1) +1*min(max((time - 3.88e-08)/1e-10, 0), 1)
+ +1*min(max((time - 3.95e-08)/1e-10, 0), 1) +1*min(max((time - 4.02e-08)/1e-10, 0), 1) +1*min(max((time - 4.09e-08)/1e-10, 0), 1)
+ +1*min(max((time - 4.16e-08)/1e-10, 0), 1) +1*min(max((time - 4.23e-08)/1e-10, 0), 1) +1*min(max((time - 4.3e-08)/1e-10, 0), 1)
+ +1*min(max((time - 4.37e-08)/1e-10, 0), 1) +1*min(max((time - 4.44e-08)/1e-10, 0), 1) -1*min(max((time - 4.58e-08)/1e-10, 0), 1)
+ -1*min(max((time - 4.65e-08)/1e-10, 0), 1) -1*min(max((time - 4.72e-08)/1e-10, 0), 1) -1*min(max((time - 4.79e-08)/1e-10, 0), 1)
+ -1*min(max((time - 4.86e-08)/1e-10, 0), 1) -1*min(max((time - 4.93e-08)/1e-10, 0), 1) -1*min(max((time - 5e-08)/1e-10, 0), 1)
+ -1*min(max((time - 5.07e-08)/1e-10, 0), 1) -1*min(max((time - 5.14e-08)/1e-10, 0), 1) -1*min(max((time - 5.21e-08)/1e-10, 0), 1)
+ -1*min(max((time - 5.28e-08)/1e-10, 0), 1) -1*min(max((time - 5.35e-08)/1e-10, 0), 1) -1*min(max((time - 5.42e-08)/1e-10, 0), 1)
+ +1*min(max((time - 5.56e-08)/1e-10, 0), 1) +1*min(max((time - 5.63e-08)/1e-10, 0), 1) +1*min(max((time - 5.7e-08)/1e-10, 0), 1)
+ +1*min(max((time - 5.77e-08)/1e-10, 0), 1) +1*min(max((time - 5.84e-08)/1e-10, 0), 1) +1*min(max((time - 5.91e-08)/1e-10, 0), 1)
+ +1*min(max((time - 5.98e-08)/1e-10, 0), 1) +1*min(max((time - 6.05e-08)/1e-10, 0), 1) +1*min(max((time - 6.12e-08)/1e-10, 0), 1)
+ +1*min(max((time - 6.19e-08)/1e-10, 0), 1) +1*min(max((time - 6.26e-08)/1e-10, 0), 1) +1*min(max((time - 6.33e-08)/1e-10, 0), 1)
+ +1*min(max((time - 6.4e-08)/1e-10, 0), 1) +1*min(max((time - 6.47e-08)/1e-10, 0), 1) -1*min(max((time - 6.61e-08)/1e-10, 0), 1)
+ -1*min(max((time - 6.68e-08)/1e-10, 0), 1) -1*min(max((time - 6.75e-08)/1e-10, 0), 1) -1*min(max((time - 6.82e-08)/1e-10, 0), 1)
+ -1*min(max((time - 6.89e-08)/1e-10, 0), 1) -1*min(max((time - 6.96e-08)/1e-10, 0), 1) -1*min(max((time - 7.03e-08)/1e-10, 0), 1)
+ -1*min(max((time - 7.1e-08)/1e-10, 0), 1) -1*min(max((time - 7.17e-08)/1e-10, 0), 1) -1*min(max((time - 7.24e-08)/1e-10, 0), 1)
+ -1*min(max((time - 7.31e-08)/1e-10, 0), 1) -1*min(max((time - 7.38e-08)/1e-10, 0), 1) -1*min(max((time - 7.45e-08)/1e-10, 0), 1)
+ -1*min(max((time - 7.52e-08)/1e-10, 0), 1) +1*min(max((time - 7.66e-08)/1e-10, 0), 1) +1*min(max((time - 7.73e-08)/1e-10, 0), 1)
+ +1*min(max((time - 7.8e-08)/1e-10, 0), 1) +1*min(max((time - 7.87e-08)/1e-10, 0), 1) +1*min(max((time - 7.94e-08)/1e-10, 0), 1)
+ +1*min(max((time - 8.01e-08)/1e-10, 0), 1) +1*min(max((time - 8.08e-08)/1e-10, 0), 1) +1*min(max((time - 8.15e-08)/1e-10, 0), 1)
+ +1*min(max((time - 8.22e-08)/1e-10, 0), 1) +1*min(max((time - 8.29e-08)/1e-10, 0), 1) +1*min(max((time - 8.36e-08)/1e-10, 0), 1)
+ +1*min(max((time - 8.43e-08)/1e-10, 0), 1) +1*min(max((time - 8.5e-08)/1e-10, 0), 1) +1*min(max((time - 8.57e-08)/1e-10, 0), 1)
+ +1*min(max((time - 8.64e-08)/1e-10, 0), 1) -1*min(max((time - 8.78e-08)/1e-10, 0), 1) -1*min(max((time - 8.85e-08)/1e-10, 0), 1)
+ -1*min(max((time - 8.92e-08)/1e-10, 0), 1) -1*min(max((time - 8.99e-08)/1e-10, 0), 1) -1*min(max((time - 9.06e-08)/1e-10, 0), 1)
+ -1*min(max((time - 9.13e-08)/1e-10, 0), 1) -1*min(max((time - 9.2e-08)/1e-10, 0), 1) -1*min(max((time - 9.27e-08)/1e-10, 0), 1)
+ -1*min(max((time - 9.34e-08)/1e-10, 0), 1) -1*min(max((time - 9.41e-08)/1e-10, 0), 1) -1*min(max((time - 9.48e-08)/1e-10, 0), 1)
+ -1*min(max((time - 9.55e-08)/1e-10, 0), 1) -1*min(max((time - 9.62e-08)/1e-10, 0), 1) -1*min(max((time - 9.69e-08)/1e-10, 0), 1)
+ -1*min(max((time - 9.76e-08)/1e-10, 0), 1) +1*min(max((time - 9.9e-08)/1e-10, 0), 1) +1*min(max((time - 9.97e-08)/1e-10, 0), 1)
+ +1*min(max((time - 1.004e-07)/1e-10, 0), 1) +1*min(max((time - 1.011e-07)/1e-10, 0), 1) +1*min(max((time - 1.018e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.025e-07)/1e-10, 0), 1) +1*min(max((time - 1.032e-07)/1e-10, 0), 1) +1*min(max((time - 1.039e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.046e-07)/1e-10, 0), 1) +1*min(max((time - 1.053e-07)/1e-10, 0), 1) +1*min(max((time - 1.06e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.067e-07)/1e-10, 0), 1) +1*min(max((time - 1.074e-07)/1e-10, 0), 1) +1*min(max((time - 1.081e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.088e-07)/1e-10, 0), 1) +1*min(max((time - 1.095e-07)/1e-10, 0), 1) -1*min(max((time - 1.109e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.116e-07)/1e-10, 0), 1) -1*min(max((time - 1.123e-07)/1e-10, 0), 1) -1*min(max((time - 1.13e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.137e-07)/1e-10, 0), 1) -1*min(max((time - 1.144e-07)/1e-10, 0), 1) -1*min(max((time - 1.151e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.158e-07)/1e-10, 0), 1) -1*min(max((time - 1.165e-07)/1e-10, 0), 1) -1*min(max((time - 1.172e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.179e-07)/1e-10, 0), 1) -1*min(max((time - 1.186e-07)/1e-10, 0), 1) -1*min(max((time - 1.193e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.2e-07)/1e-10, 0), 1) -1*min(max((time - 1.207e-07)/1e-10, 0), 1) -1*min(max((time - 1.214e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.228e-07)/1e-10, 0), 1) +1*min(max((time - 1.235e-07)/1e-10, 0), 1) +1*min(max((time - 1.242e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.249e-07)/1e-10, 0), 1) +1*min(max((time - 1.256e-07)/1e-10, 0), 1) +1*min(max((time - 1.263e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.27e-07)/1e-10, 0), 1) +1*min(max((time - 1.277e-07)/1e-10, 0), 1) +1*min(max((time - 1.284e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.291e-07)/1e-10, 0), 1) +1*min(max((time - 1.298e-07)/1e-10, 0), 1) +1*min(max((time - 1.305e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.312e-07)/1e-10, 0), 1) +1*min(max((time - 1.319e-07)/1e-10, 0), 1) +1*min(max((time - 1.326e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.333e-07)/1e-10, 0), 1) +1*min(max((time - 1.34e-07)/1e-10, 0), 1) -1*min(max((time - 1.354e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.361e-07)/1e-10, 0), 1) -1*min(max((time - 1.368e-07)/1e-10, 0), 1) -1*min(max((time - 1.375e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.382e-07)/1e-10, 0), 1) -1*min(max((time - 1.389e-07)/1e-10, 0), 1) -1*min(max((time - 1.396e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.403e-07)/1e-10, 0), 1) -1*min(max((time - 1.41e-07)/1e-10, 0), 1) -1*min(max((time - 1.417e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.424e-07)/1e-10, 0), 1) -1*min(max((time - 1.431e-07)/1e-10, 0), 1) -1*min(max((time - 1.438e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.445e-07)/1e-10, 0), 1) -1*min(max((time - 1.452e-07)/1e-10, 0), 1) -1*min(max((time - 1.459e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.466e-07)/1e-10, 0), 1) +1*min(max((time - 1.48e-07)/1e-10, 0), 1) +1*min(max((time - 1.487e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.494e-07)/1e-10, 0), 1) +1*min(max((time - 1.501e-07)/1e-10, 0), 1) +1*min(max((time - 1.508e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.515e-07)/1e-10, 0), 1) +1*min(max((time - 1.522e-07)/1e-10, 0), 1) +1*min(max((time - 1.529e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.536e-07)/1e-10, 0), 1) +1*min(max((time - 1.543e-07)/1e-10, 0), 1) +1*min(max((time - 1.55e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.557e-07)/1e-10, 0), 1) +1*min(max((time - 1.564e-07)/1e-10, 0), 1) +1*min(max((time - 1.571e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.578e-07)/1e-10, 0), 1) +1*min(max((time - 1.585e-07)/1e-10, 0), 1) +1*min(max((time - 1.592e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.599e-07)/1e-10, 0), 1) -1*min(max((time - 1.613e-07)/1e-10, 0), 1) -1*min(max((time - 1.62e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.627e-07)/1e-10, 0), 1) -1*min(max((time - 1.634e-07)/1e-10, 0), 1) -1*min(max((time - 1.641e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.648e-07)/1e-10, 0), 1) -1*min(max((time - 1.655e-07)/1e-10, 0), 1) -1*min(max((time - 1.662e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.669e-07)/1e-10, 0), 1) -1*min(max((time - 1.676e-07)/1e-10, 0), 1) -1*min(max((time - 1.683e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.69e-07)/1e-10, 0), 1) -1*min(max((time - 1.697e-07)/1e-10, 0), 1) -1*min(max((time - 1.704e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.711e-07)/1e-10, 0), 1) -1*min(max((time - 1.718e-07)/1e-10, 0), 1) -1*min(max((time - 1.725e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.732e-07)/1e-10, 0), 1) +1*min(max((time - 1.746e-07)/1e-10, 0), 1) +1*min(max((time - 1.753e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.76e-07)/1e-10, 0), 1) +1*min(max((time - 1.767e-07)/1e-10, 0), 1) +1*min(max((time - 1.774e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.781e-07)/1e-10, 0), 1) +1*min(max((time - 1.788e-07)/1e-10, 0), 1) +1*min(max((time - 1.795e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.802e-07)/1e-10, 0), 1) +1*min(max((time - 1.809e-07)/1e-10, 0), 1) +1*min(max((time - 1.816e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.823e-07)/1e-10, 0), 1) +1*min(max((time - 1.83e-07)/1e-10, 0), 1) +1*min(max((time - 1.837e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.844e-07)/1e-10, 0), 1) +1*min(max((time - 1.851e-07)/1e-10, 0), 1) +1*min(max((time - 1.858e-07)/1e-10, 0), 1)
+ +1*min(max((time - 1.865e-07)/1e-10, 0), 1) +1*min(max((time - 1.872e-07)/1e-10, 0), 1) -1*min(max((time - 1.886e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.893e-07)/1e-10, 0), 1) -1*min(max((time - 1.9e-07)/1e-10, 0), 1) -1*min(max((time - 1.907e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.914e-07)/1e-10, 0), 1) -1*min(max((time - 1.921e-07)/1e-10, 0), 1) -1*min(max((time - 1.928e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.935e-07)/1e-10, 0), 1) -1*min(max((time - 1.942e-07)/1e-10, 0), 1) -1*min(max((time - 1.949e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.956e-07)/1e-10, 0), 1) -1*min(max((time - 1.963e-07)/1e-10, 0), 1) -1*min(max((time - 1.97e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.977e-07)/1e-10, 0), 1) -1*min(max((time - 1.984e-07)/1e-10, 0), 1) -1*min(max((time - 1.991e-07)/1e-10, 0), 1)
+ -1*min(max((time - 1.998e-07)/1e-10, 0), 1) -1*min(max((time - 2.005e-07)/1e-10, 0), 1) -1*min(max((time - 2.012e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.026e-07)/1e-10, 0), 1) +1*min(max((time - 2.033e-07)/1e-10, 0), 1) +1*min(max((time - 2.04e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.047e-07)/1e-10, 0), 1) +1*min(max((time - 2.054e-07)/1e-10, 0), 1) +1*min(max((time - 2.061e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.068e-07)/1e-10, 0), 1) +1*min(max((time - 2.075e-07)/1e-10, 0), 1) +1*min(max((time - 2.082e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.089e-07)/1e-10, 0), 1) +1*min(max((time - 2.096e-07)/1e-10, 0), 1) +1*min(max((time - 2.103e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.11e-07)/1e-10, 0), 1) +1*min(max((time - 2.117e-07)/1e-10, 0), 1) +1*min(max((time - 2.124e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.131e-07)/1e-10, 0), 1) +1*min(max((time - 2.138e-07)/1e-10, 0), 1) +1*min(max((time - 2.145e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.152e-07)/1e-10, 0), 1) +1*min(max((time - 2.159e-07)/1e-10, 0), 1) -1*min(max((time - 2.173e-07)/1e-10, 0), 1)
+ -1*min(max((time - 2.18e-07)/1e-10, 0), 1) -1*min(max((time - 2.187e-07)/1e-10, 0), 1) -1*min(max((time - 2.194e-07)/1e-10, 0), 1)
+ -1*min(max((time - 2.201e-07)/1e-10, 0), 1) -1*min(max((time - 2.208e-07)/1e-10, 0), 1) -1*min(max((time - 2.215e-07)/1e-10, 0), 1)
+ -1*min(max((time - 2.222e-07)/1e-10, 0), 1) -1*min(max((time - 2.229e-07)/1e-10, 0), 1) -1*min(max((time - 2.236e-07)/1e-10, 0), 1)
+ -1*min(max((time - 2.243e-07)/1e-10, 0), 1) -1*min(max((time - 2.25e-07)/1e-10, 0), 1) -1*min(max((time - 2.257e-07)/1e-10, 0), 1)
+ -1*min(max((time - 2.264e-07)/1e-10, 0), 1) -1*min(max((time - 2.271e-07)/1e-10, 0), 1) -1*min(max((time - 2.278e-07)/1e-10, 0), 1)
+ -1*min(max((time - 2.285e-07)/1e-10, 0), 1) -1*min(max((time - 2.292e-07)/1e-10, 0), 1) -1*min(max((time - 2.299e-07)/1e-10, 0), 1)
+ -1*min(max((time - 2.306e-07)/1e-10, 0), 1) +1*min(max((time - 2.32e-07)/1e-10, 0), 1) +1*min(max((time - 2.327e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.334e-07)/1e-10, 0), 1) +1*min(max((time - 2.341e-07)/1e-10, 0), 1) +1*min(max((time - 2.348e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.355e-07)/1e-10, 0), 1) +1*min(max((time - 2.362e-07)/1e-10, 0), 1) +1*min(max((time - 2.369e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.376e-07)/1e-10, 0), 1) +1*min(max((time - 2.383e-07)/1e-10, 0), 1) +1*min(max((time - 2.39e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.397e-07)/1e-10, 0), 1) +1*min(max((time - 2.404e-07)/1e-10, 0), 1) +1*min(max((time - 2.411e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.418e-07)/1e-10, 0), 1) +1*min(max((time - 2.425e-07)/1e-10, 0), 1) +1*min(max((time - 2.432e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.439e-07)/1e-10, 0), 1) +1*min(max((time - 2.446e-07)/1e-10, 0), 1) +1*min(max((time - 2.453e-07)/1e-10, 0), 1)
+ +1*min(max((time - 2.46e-07)/1e-10, 0), 1)
