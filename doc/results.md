# Results of runs outside CI

These runs back the crossings, the review cases and the block design. Each names its bench and corner. All are schematic simulations (no layout exists yet). The crossing corners are set in a scratch configuration beside the project's own, with the project's benches and cells.

## Crossings

The specification's ranges allow slow devices cold, fast devices hot at low supply, and passives against the transistors. The bias chain's shortest bench (replica_sweep: an .op of every code in both chop states) gives the code that calibration would pick:

| crossing | process, vdd, temp | rppd and cmim | iref | best code | code margin |
|---|---|---|---|---|---|
| ff_hot_low | ff, 1.08 V, 105 C | typical | 20 uA | 14 | 14 |
| ss_hot_lowr | ss, 1.08 V, 105 C | best case (low) | 20 uA | 28 | 3 |
| ss_cold_lowr | ss, 1.08 V, -40 C | best case (low) | 20 uA | 19 | 12 |
| ff_cold_highr | ff, 1.32 V, -40 C | worst case (high) | 20 uA | 6 | 6 |
| ss_cold_iref_hi | ss, 1.08 V, -40 C | worst case | 22 uA | 9 | 9 |
| ss_hot_iref_lo | ss, 1.08 V, 105 C | worst case | 18 uA | 18 | 13 |
| tt_iref_lo2 | tt, 1.2 V, 27 C | typical | 16 uA | 16 | 15 |
| tt_iref_hi2 | tt, 1.2 V, 27 C | typical | 24 uA | 9 | 9 |

Every crossing keeps the code at least 2 from each rail and the replica error monotonic over the codes. The lines bench gives a ladder cutoff of at least 14.21 GHz (ff_cold_highr) and a delay spread of at most 3.3% at these crossings, s11 at most -14.2 dB, and the comparator (strongarm bench) decides within 2.3 ns at each of them.

CROSSING_WHOLE

## Held code across temperature

A part calibrated at one temperature limit and then taken to the other keeps its code. With the code held on sources, the fixed-code gain at 5 GHz (scratch gain check, slow devices at 1.08 V, worst-case passives, before R_s was lowered by 3%) is:

| code | at -40 C | at 105 C |
|---|---|---|
| 9 | +0.05 dB | -1.19 dB |
| 10 | +0.31 dB | -0.95 dB |
| 13 | +0.98 dB | -0.40 dB |
| 14 | +1.16 dB | -0.25 dB |

A cold calibration lands near code 10 and a hot one near 14, so the held cold code costs about 0.7 dB at 5 GHz once hot. The drift bench now keeps the case as the temperature_drift row at every corner.

## Sense chain

| run | figure |
|---|---|
| replica_offset, tt, 40 samples (before and after the unit devices were merged) | raw offset sigma 3.93 and 3.96 mV (limit 5 mV) |
| strongarm, tt, 30 samples | offset sigma 2.28 mV at the comparator input, delay 1.28 to 1.33 ns |
| replica LO-on gm against 8 k / R_s (transients of one tail and switch pair at each corner's calibrated vbias) | 1.010 (tt), 0.978 (ss_cold), 0.972 (ss_hot), 1.047 (ff_cold), 0.956 (ss_hot with low rppd) |

The LO-on gm match was taken before R_s was lowered by 3%, which moves the target and the calibrated gm together. It is the project's gm_ratio row, which stays pending until the model bench reads it in CI.

## Not run yet

The 300-sample offset run for the datasheet, the offset mismatch run at ss_cold, and the band rerun at a 0.5 ps maximum step (the check that the forced 2 ps steps cost less than 0.05 dB) have not been run.
