# 5 GHz gain at ff_hot_low, attempt 1: vlocm 35 mV lower

The runs below used a scratch configuration and a fixed-code deck (code on sources, LO and RF on from the start, a 10 ns window after 2 ns) that are not kept in the project.

lo_bias with RMID 4.745u and RBOT 53.351u, so vlocm falls from 0.998 V to 0.963 V at 1.08 V (`-D net=build/work/crossings/v/v0`), fixed-code LO-on bench as in the headroom attempts.

| corner, code | 5 GHz gain | headroom |
|---|---|---|
| ff_hot_low, 14 | -0.09 dB (as built -0.22 dB) | 110 mV |
| tt, 12 | +0.98 dB (as built +0.97 dB) | 174 mV |

The gain at the fast hot corner rises by 0.13 dB only, while the tail headroom falls by about 26 mV at every hot corner (slope 0.75 from the ss_hot_lowr runs), which leaves no room to go lower at ss_hot (88 mV in the CI run). The whole-circuit run at ff_hot_low on the padding of 23:51 read -0.62 dB (schematic) and -1.04 dB (drawn core), so 0.13 dB does not close it.
