# Headroom at ss_hot_lowr, attempt 1: vlocm 35 mV higher

The runs below used a scratch configuration and a fixed-code deck (code on sources, LO and RF on from the start, a 10 ns window after 2 ns) that are not kept in the project.

lo_bias with RMID 0.885u and RBOT 57.212u (RTOP unchanged), so vlocm rises from 0.997 V to 1.032 V at 1.08 V.
Fixed-code LO-on bench (build/work/crossings/fixed.sp, reltol 1e-4, 1 ps steps, core padding of 21 December 23:18):

    signoff sim build/work/crossings/xdiag.toml fixed --corner ss_hot_lowr --at code=28 -D net=build/work/crossings/v/v1

| corner, code | headroom | 5 GHz gain |
|---|---|---|
| ss_hot_lowr, 28 | 20 mV (as built -6 mV) | -0.27 dB |
| ff_hot_low, 14 | 162 mV | -0.46 dB (as built -0.22 dB) |
| tt, 12 | 235 mV | +0.79 dB (as built +0.97 dB) |

Unmet: the headroom stays below 50 mV and the fast hot corner loses 0.24 dB.
