# Design D at -40 C

Written by probe.py on the tree of commit 92cbe0442fdf. Each figure is the offset (mV) at -40 C of design D with its 16 idle drivers, walked in temperature from 25 C one degree a step (`dc temp 25 -40 -1`, itl2=5000), with and without the extra steps `itl1=5000 gminsteps=1000 srcsteps=1000 noopiter`.

| point | drawn, gmin 1e-20 | x1000, gmin 1e-22 | drawn, gmin 1e-20, more steps | x1000, gmin 1e-22, more steps |
|---|---|---|---|---|
| sf 1.62 V | 28.8 | -1.1 | 222.5 | -1.0 |
