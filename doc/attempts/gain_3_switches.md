# 5 GHz gain at ff_hot_low, attempt 3: wider switches

The runs below used a scratch configuration and a fixed-code deck (code on sources, LO and RF on from the start, a 10 ns window after 2 ns) that are not kept in the project.

Switches of 200 um with the LO and IF padding reduced in a scratch core (build/work/crossings/fixed_s200.sp): -0.16 dB at ff_hot_low at code 14 against -0.22 dB, and +1.02 dB at tt at code 12 against +0.97 dB. The spread to typical stays at about 1.2 dB.

At code 12 (schematic with the earlier wire loads) the fast hot corner takes the same RF at the tail gates as tt (28.5 mV), but the tail's 5 GHz current per RF volt is 0.78 dB lower (0.1 dB of it from the target, 0.23 dB from the LO-on gm against the DC gm), and the IF per unit of tail current is 0.57 dB lower. The loss is in the switch pair at 1.08 V and 105 C, and it grows with vlocm.
