# Designs D and F powered up

Written by powerup.py on the tree of commit c673e5a8c209. Each design with its 16 idle drivers: VDD ramps from 0 V in 1 us, and the run follows the offset (VDD less VWLB) for the time given (gear, abstol 1e-18 A, gmin 1e-20 S). A run counts as settled only if it reaches its end and its offset moves by less than 1 mV over the last tenth. docs/wlbias_runs.md gives each point's DC offset.

| design | point | followed (s) | offset at the end (mV) | highest offset (mV) | offset over the last quarter, least to most (mV) | descent from 50 to 150 mV (mV/s) | VB, least to most (V) | |
|---|---|---|---|---|---|---|---|---|
| wlbias_d | sf 1.62 V -40 C | 60 of 60 | 248.7 | 399.2 | 0.4 to 291.5 | 27.2 | -0.0028 to 0.3053 | unresolved: still moving |
| wlbias | sf 1.62 V -40 C | 60 of 60 | 273.0 | 415.3 | 19.3 to 322.3 | 26.9 | 0.0150 to 0.3036 | unresolved: still moving |
| wlbias | sf 1.62 V 0 C | 40 of 40 | 21.4 | 266.7 | -3.7 to 252.1 | 776 | 0.0176 to 0.2332 | unresolved: still moving |
| wlbias | sf 1.62 V 25 C | 30 of 30 | 107.7 | 216.2 | -6.0 to 205.1 | 6.05e+03 | 0.0301 to 0.1907 | unresolved: still moving |
| wlbias | sf 1.8 V 25 C | 30 of 30 | 143.2 | 228.7 | 143.2 to 143.2 | 6.54e+03 | 0.0338 to 0.1940 | settled |
| wlbias | sf 1.62 V 125 C | 10 of 10 | 34.0 | 45.7 | 34.0 to 34.0 |  | 0.0826 to 0.0935 | settled |
