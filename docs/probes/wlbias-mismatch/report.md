# Where the generator's offset spread comes from

Written by probe.py on the tree of commit b5763be6407d, at tt 1.8 V 25 C.

Gate-voltage spread of 100 diode-connected copies of each device at 1 nA (seed 7), which is the threshold spread in subthreshold:

| device | sigma (mV) |
|---|---|
| nfet 1/0.18 | 17.7 |
| pfet 1/0.18 | 11.8 |
| pfet 2/0.18 | 10.2 |
| pfet 0.42/0.5 | 12.9 |

Offset of each variant of design D, without its drivers, over 40 mismatch samples, one deck a sample, seeds 1 to 40:

| variant | mean (mV) | sigma (mV) | mean + 3 sigma (mV) | largest (mV) |
|---|---|---|---|---|
| D | 5.44 | 9.91 | 35.17 | 45.7 |
| D, 32 replica pairs | 5.42 | 9.82 | 34.88 | 36.6 |
| D, divider units of one 8/0.18 | 2.70 | 5.56 | 19.37 | 24.7 |
| D, divider units of one 8/0.18, 32 replica pairs | 1.41 | 2.64 | 9.34 | 10.6 |
| D, divider units of four 2/0.18 fingers, 32 replica pairs (F) | 0.96 | 2.20 | 7.57 | 9.2 |
