# Results of runs outside CI

These runs back the crossings, the review cases and the block design. Each names its bench and corner. All are schematic simulations (no layout exists yet). The crossing corners are set in tests/cases/crossings.toml with the project's own benches and cells, and `make crossings` runs the shortest benches there; the whole-circuit runs at the crossings were started by hand with the same configuration (`signoff sim tests/cases/crossings.toml system --corner ss_hot_lowr`).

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

The whole circuit was also run at the crossings where a block came closest to a limit:

| run | crossing | result |
|---|---|---|
| system | ss_hot_lowr | code 28, gain at 5 GHz -0.40 dB, reset-code gain -1.32 dB, power 26.6 mW, tail headroom at the LO crossing -0.4 mV (row limit 50 mV, listed in signoff/pending) |
| band | ss_hot_lowr | lowest gain -0.78 dB, ripple 0.59 dB |
| trim | ss_hot_lowr | code 28 against a best code of 28, margin 3, settle 0.216 LSB with a four-unit vpref diode and 0.11 LSB with eight units |
| trim | ss_cold_lowr | code 18 against 19, margin 13, settle 0.15 LSB |
| trim | ss_cold_iref_hi | code 9 against 9, settle 0.09 LSB |
| trim | ss_hot_iref_lo | code 17 against 18, settle 0.205 LSB with a four-unit vpref diode and 0.10 LSB with eight units |
| system | ff_hot_low | the transient stopped with "timestep too small" 30 ns after cal_done at the bench's reltol 1e-3; at reltol 1e-4 it ran through with code 13, gain at 5 GHz -0.59 dB, reset-code gain -0.51 dB, headroom 149 mV, power 21.2 mW (listed in signoff/pending) |

The headroom at ss_hot_lowr is the case the review of the plan as built predicted: low rppd raises the gm target, the tail needs more current, and its drain reaches saturation at the LO crossing. The gain still holds there, so the case is listed rather than mended in this step. The settle misses at two hot crossings were mended by the eight-unit vpref diode. Every crossing run in this table used the four-unit diode, except the two trim reruns that name eight units.

## Step size in the tone windows

The system bench was rerun at tt with the forced steps inside the windows cut from 2 ps to 0.5 ps (scratch copy of the deck). The calibrated gain moved from +0.4442 to +0.4427 dB and the reset-code gain from +0.9292 to +0.9288 dB, well inside the 0.05 dB that the step may cost.

## Line taps driven differentially

The lines bench also drives the LO and IF lines differentially and prints the tap capacitance for information. At tt and code 11 the LO taps read 509 and 514 fF (ladder cutoff 13.6 GHz) and the IF taps about 461 fF, against 424 fF with one side driven. The difference is the switch pair's Miller charge with the LO off, when both switches conduct and have gain from gate to drain. In operation the switches are hard switched and the charge lies between the two readings, so the padding is kept at the single-ended value and the case is listed in signoff/pending.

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

## Offset at ss_cold

The offset bench was run with 10 fixed-seed mismatch samples at ss_cold (`signoff sim signoff/lawmix.toml offset --corner ss_cold --samples 10`). Nine samples gave an offset after the null of sigma 0.94 mV (mean +0.25 mV) and a raw offset of sigma 4.07 mV, against 0.67 and 4.59 mV at tt over 30 samples in CI. Sample 8 stopped its iref ramp with "timestep too small" at the bench's reltol of 1e-3, so it gave no value; the case is listed in signoff/pending.

## Not run yet

The 300-sample offset run for the datasheet and the band rerun at a 0.5 ps step have not been run. The system bench took that check instead (above).
