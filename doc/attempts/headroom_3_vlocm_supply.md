# Headroom at ss_hot_lowr, attempt 3: vlocm at the supply, and wider switches

The runs below used a scratch configuration and a fixed-code deck (code on sources, LO and RF on from the start, a 10 ns window after 2 ns) that are not kept in the project.

vlocm at the supply: lo_bias with RTOP 0.4u by 6u from vdd to vlocm, RMID 1.2u to vcas, RBOT 57.89u, so vlocm is 1.076 V at 1.08 V (`-D net=build/work/crossings/v/v3`).
Wider switches: 200 um (100 fingers) in place of 150 um, with the LO and IF padding of a scratch core reduced by the added gate and drain charge (deck build/work/crossings/fixed_s200.sp, `-D net=build/work/crossings/v/s200`).

| change | ss_hot_lowr, code 28 | ff_hot_low, code 14 |
|---|---|---|
| vlocm at the supply | 49 mV, -0.38 dB | -0.66 dB |
| switches 200 um | 16 mV, +0.17 dB | -0.16 dB |

Unmet. At code 28 the tail carries 10.2 mA with a saturation voltage of 285 mV, and each switch needs 0.72 V of Vgs at 5 mA, so even a vlocm at the rail leaves less than 50 mV. A mend needs a lower switch Vgs and tail saturation voltage (wider devices with the padding and the drawn core redone) or a vlocm that follows the tail current and the switch threshold.
