# Designs D and F powered up at -40 C

Written by powerup.py on the tree of commit 14510e47ee0c. Each design with its 16 idle drivers at sf 1.62 V -40 C: VDD ramps from 0 V in 1 us, and the run follows the offset (VDD less VWLB) up to 60 s (gear, abstol 1e-18 A, gmin 1e-20 S). A run counts as settled only if it reaches the end and its offset moves by less than 1 mV over the last tenth.

| design | end of the run (s) | offset there (mV) | highest offset (mV) | at (s) | descent from 50 to 150 mV (mV/s) | snaps back at (s) | least offset after the first snap (mV) | VB, least to most (V) | |
|---|---|---|---|---|---|---|---|---|---|
| wlbias_d | 60 | 248.7 | 399.2 | 17 | 27.2 | 18.4, 33.6, 48.6 | 0.4 | -0.0028 to 0.3053 | unresolved: still moving |
| wlbias | 60 | 273.0 | 415.3 | 18 | 26.9 | 19.4, 34.8, 49.5 | 2.9 | 0.0150 to 0.3036 | unresolved: still moving |
