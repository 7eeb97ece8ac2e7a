# De-emphasis budget

The budget drives the project channel from an ideal SST driver and finds the post-cursor de-emphasis that the far-end eye wants at the slow corner. Each side is a 50 ohm source switching between 0 and 1.71 V, with 200 fF of pad and ESD at the pad. The channel follows (`spice/channel.spice`, 14.25 dB differential loss at 1 GHz, shown in `doc/channel_loss.png`), and the far end is the centre-tapped 100 ohm load with 200 fF a side. An ngspice AC run gives the transfer from the differential source to the far end, and an inverse FFT turns it into the response p(t) to one 500 ps bit. With k/64 of the legs on the inverted post tap, the driven pulse is (1 - k/64) p(t) - (k/64) p(t - 1 UI).

We read two eyes from that pulse. The worst-case eye is the peak-distortion bound, the main cursor less the magnitudes of all other cursors, at the best sampling phase. The PRBS7 eye is the inner opening of a repeating 127-bit PRBS7 pattern built by superposition, which is what the lane's eye rows measure. Both are differential peak to peak, and a width is the span of sampling phase over which the eye stays open at 0 V.

## Choice of k

On this channel the worst-case eye keeps growing past 8 dB and peaks at k = 21 (9.28 dB, 299 mVppd). The tap map cannot hold that. It sets d = round(kN/64) and keeps N - 2d at least 18, so at N = 41 every k above 17 is capped and the de-emphasis falls back. We therefore take the best worst-case eye among the k that the map holds at every leg count from 40 to 60, which is k = 17 (6.58 dB). There the PRBS7 eye is 342 mVppd and 0.80 UI, close to the architecture's estimate of about 345 mVppd and 0.8 UI.

## Budget at the slow corner

The circuit share is the one given in the architecture (Budgets section): 65 mV and 13 ps for impedance error and edge rate, de-emphasis quantisation, extraction of the drawn driver, duty-cycle distortion, P to N skew and serializer jitter.

| At k = 17, 1.71 V | Ideal driver | Circuit share | Left | Required |
|---|---|---|---|---|
| PRBS7 eye height (mVppd) | 342.3 | 65.0 | 277.3 | 150 |
| PRBS7 eye width (UI) | 0.799 | 0.026 | 0.773 | 0.6 |
| Worst-case eye height (mVppd) | 205.0 | 65.0 | 140.0 | 120 |

Note that the worst-case width at k = 17 is 0.587 UI. It is a bound over every pattern, and the width row is judged on PRBS7.

The figures come from an ideal driver with step edges, no noise and no jitter. The transistor lane carries its own edges and mismatch, which the circuit share stands for.

## Printed output

This is the output of `build/venv/bin/python scripts/budget.py` at its defaults (1.71 V, ngspice run in `build/run/channel/budget`).

```
ideal SST driver at 1.71 V, pads 200 fF, project channel, far end
 k/64     dB  worst mV  worst UI  PRBS7 mV  PRBS7 UI
    0   0.00    -279.8     0.000      44.4     0.171
    1   0.28    -251.5     0.000      61.4     0.213
    2   0.56    -223.2     0.000      78.4     0.252
    3   0.86    -194.9     0.000      95.4     0.290
    4   1.16    -166.6     0.000     112.5     0.326
    5   1.48    -138.1     0.000     130.3     0.362
    6   1.80    -109.6     0.000     148.6     0.397
    7   2.14     -81.1     0.000     166.3     0.432
    8   2.50     -52.6     0.000     183.5     0.469
    9   2.87     -24.1     0.000     200.6     0.505
   10   3.25       4.4     0.075     218.0     0.543
   11   3.66      32.9     0.206     236.5     0.581
   12   4.08      61.5     0.284     254.2     0.618
   13   4.53      90.2     0.350     271.6     0.654
   14   5.00     118.9     0.411     288.9     0.690
   15   5.49     147.6     0.472     307.3     0.725
   16   6.02     176.3     0.531     324.8     0.762
   17   6.58     205.0     0.587     342.3     0.799
   18   7.18     233.7     0.642     360.0     0.837
   19   7.82     262.5     0.693     377.6     0.873

best worst-case eye at any k: k = 21 (9.28 dB), 298.8 mV
largest k held at every leg count: 17
deemphasis_k64 = 17
deemphasis_db = 6.58
eye_worst_mv = 205.0
eye_prbs7_mv = 342.3
eye_prbs7_ui = 0.799

budget at k = 17                    estimate  circuits      left       row
PRBS7 eye height (mVppd)               342.3      65.0     277.3     150.0
PRBS7 eye width (UI)                   0.799     0.026     0.773     0.600
worst-case eye height (mVppd)          205.0      65.0     140.0     120.0
```

The AC run takes about two seconds. `--saved FOLDER` reads `budget_grid.txt` and `budget_dc.txt` from an earlier run instead, and `--vdd` sets the driver supply.
