# 5 GHz gain at ff_hot_low, attempt 2: vlocm higher

The runs below used a scratch configuration and a fixed-code deck (code on sources, LO and RF on from the start, a 10 ns window after 2 ns) that are not kept in the project.

The vlocm of headroom attempts 1 to 3 (1.032, 1.064 and 1.076 V at 1.08 V) lowers the gain at ff_hot_low at code 14 from -0.22 dB to -0.46, -0.65 and -0.66 dB, and at tt from +0.97 dB to +0.79 and +0.72 dB. A higher vlocm is the wrong direction for this corner.
