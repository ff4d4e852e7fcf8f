# Headroom at ss_hot_lowr, attempt 2: vlocm 67 mV higher, tapped above vcas

The runs below used a scratch configuration and a fixed-code deck (code on sources, LO and RF on from the start, a 10 ns window after 2 ns) that are not kept in the project.

lo_bias reordered as vdd, RTOP 0.63u, vlocm, RMID 0.78u, vcas, RBOT 57.89u, vss, so vlocm is 1.064 V and vcas 1.045 V at 1.08 V.
Same fixed-code bench and padding as attempt 1 (`-D net=build/work/crossings/v/v2`).

| corner, code | headroom | 5 GHz gain |
|---|---|---|
| ss_hot_lowr, 28 | 44 mV | -0.39 dB |
| ff_hot_low, 14 | 185 mV | -0.65 dB |
| tt, 12 | 263 mV | +0.72 dB |

Unmet: 44 mV, and the fast hot corner loses 0.43 dB.
