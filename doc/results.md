# Results of runs outside CI

These runs back the crossings, the review cases, the drawn core and the block design. Each names its bench and corner, and says whether it ran on the schematics or on the extracted core. The crossing table below and the sense-chain runs were made on the schematics before the core was drawn. The crossing corners are set in tests/cases/crossings.toml with the project's own benches and cells, and `make crossings` runs the shortest benches there; the whole-circuit runs at the crossings were started by hand with the same configuration (`signoff sim tests/cases/crossings.toml system --corner ss_hot_lowr`).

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

The tone windows are held to a step of about 2.1 ps by a gated 125 GHz marker, and the measurement scripts refuse a window whose largest step exceeds 2.2 ps. The step check was run at tt on scratch copies of the decks with a 250 GHz marker, which holds the step to 1.07 ps (schematic, padding of the first in-operation trim, `signoff sim` of each deck at tt):

| bench | figure | 2.13 ps | 1.07 ps |
|---|---|---|---|
| system | calibrated gain at 5.0 GHz | +0.698 dB | +0.696 dB |
| system | gain at the reset code, 5.0 GHz | +1.194 dB | +1.195 dB |
| band | gain at 3.1, 4.5, 6.0, 7.5, 8.7 GHz | +0.980, +0.664, +0.250, +0.297, -0.113 dB | +0.980, +0.663, +0.229, +0.289, -0.126 dB |
| iip3 | IIP3 | +3.92 dBm | +3.87 dBm |

The largest move is 0.021 dB at 6.0 GHz and 0.013 dB at 8.7 GHz, inside the 0.05 dB that the step may cost, so the benches run at 2.13 ps. The band run at 1.07 ps costs about 60% more than at 2.13 ps.

## Line taps in operation

The lines bench reads each tap in operation: LO 7 dBm at 4.5 GHz, RF -20 dBm at 5.05 GHz, a 0.5 GHz test current on the IF line, the code held at the last code whose replica error is positive (where the search lands), from the current through a 0 V probe between the tap and the core over the tap voltage. The LO and IF lines are read differentially. The RF is kept off 5.0 GHz so that the cells' own IF product (0.55 GHz) stays out of the IF bin.

| run | RF taps (fF) | LO taps (fF) | IF taps (fF) | cutoff | delay spread |
|---|---|---|---|---|---|
| schematic, first-cut padding, tt | 453, 483 | 417, 436 | 405, 474 | 14.06 GHz | 8.8% |
| the same at reltol 1e-4 and twice the IF test current | 453, 483 | 417, 436 | 402, 467 | 14.07 GHz | 9.2% |
| extracted core, padding trimmed on the schematic, tt | 352, 351 | 402, 389 | 473, 435 | | |
| extracted core, padding trimmed on the extracted core, tt | 424, 426 | 424, 425 | 419, 420 | 14.97 GHz | 0.8% |
| the same, ss_cold | 437, 437 | 443, 440 | 421, 407 | 14.69 GHz | 4.2% |
| the same, ss_hot | 426, 423 | 445, 446 | 442, 437 | 14.65 GHz | 2.6% |
| the same, ff_cold | 429, 435 | 407, 411 | 405, 418 | 14.82 GHz | 3.6% |

The first two rows agree with the readings of the review of the first build. The spread over the corners comes mostly from cmim, which moves 10% with its corner and makes most of the LO and IF taps, while the RF taps are mostly tail gate. With the LO padding capacitor at half its value (the planted fault, in `signoff run signoff/lawmix.toml --only faults` before CI) the LO tap 1 reads 357 fF at tt, 67 fF low, and the delay spread is 8.6 to 11.0% over the four corners.

## Extraction

The benches simulate Magic's capacitance extraction of the drawn core with the parallel fingers merged (scripts/merge_fingers.py): 1272 fingers, of which 152 are shorted dummies, become 170 devices, the replica pair keeping its 24 fingers. The system bench at tt took 3.9 minutes on the merged netlist, against 3.8 minutes on the schematic, and was stopped after 20 minutes on Magic's netlist as it stands. Sign-off's pex check accepts the merged netlist.

| net | extracted wiring | budget |
|---|---|---|
| rf_1, rf_2 | 34.2, 34.5 fF | at most 37 fF |
| lo_1p/n, lo_2p/n | 38.3, 38.4, 37.1, 37.2 fF | |
| if_1p/n, if_2p/n | 67.3, 67.7, 66.0, 66.4 fF | |

## Resistance budgets

`make layout-rc` runs Magic's RC extraction of the core and scripts/rc_budgets.py on it, with 10 mA in each tail and 1.56 mA on each replica side, the currents of the schematic at ss_hot with low rppd (calibrated code 28). On the committed layout:

| budget | figure | limit |
|---|---|---|
| rf_1 and rf_2 pin to their 96 gate fingers, all fingers drawing equal current | 1.59 ohm each | at most 2 ohm |
| largest single pin-to-finger resistance | 2.44 ohm each | printed, not judged |
| IR drop from the vss pin to the tail sources | 2.5 to 4.2 mV | at most 5 mV |
| IR drop to the replica pair sources | 1.5 to 2.3 mV | at most 5 mV |

The first drawing gave 8.7 to 10.9 mV at the replica sources, most of it in a single 5 um feed from the vss band. A TopMetal strap from the band over the pair and a wider vss column took it to 2.3 mV. Magic puts each tail's 96 gate fingers on two nodes, so the spread of resistance along the fingers is not in these figures, and the vss reference is the label at the middle of the south band.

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

The offset bench was run with 10 fixed-seed mismatch samples at ss_cold on the schematics with the ramp at trtol 1 (`signoff sim` of the offset bench with `--samples 10`, a scratch configuration with the ss_cold corner of signoff/lawmix.toml). All 10 samples ran: offset after the null sigma 0.671 mV (mean +0.18 mV), raw offset sigma 3.99 mV (mean +0.88 mV), codes 9 to 12 and trims -9 to +5. Before the trtol change one sample of ten stopped its ramp with "timestep too small".

## Crossing cases

The two cases of the crossings that were not mended are rows of signoff/crossings.toml, which runs the system and headroom benches on the drawn core at ff_hot_low (fast devices, 1.08 V, 105 C) and ss_hot_lowr (slow devices, 1.08 V, 105 C, low rppd) in CI. Each row carries three recorded attempts (doc/attempts), made with a fixed-code LO-on deck on the schematics:

| attempt | headroom at ss_hot_lowr, code 28 | 5 GHz gain at ff_hot_low, code 14 |
|---|---|---|
| as built | -6 mV | -0.22 dB |
| vlocm 35 mV lower | | -0.09 dB |
| vlocm 35 mV higher | 20 mV | -0.46 dB |
| vlocm 67 mV higher | 44 mV | -0.65 dB |
| vlocm at the supply | 49 mV | -0.66 dB |
| switches of 200 um, LO and IF padding reduced (scratch core) | 16 mV | -0.16 dB |

These fixed-code gains compare the attempts with one another only. On the drawn core, with the padding trimmed on the extracted readings, the crossing configuration gives a calibrated 5 GHz gain of -0.23 dB at ff_hot_low (code 14) and -0.15 dB at ss_hot_lowr (code 28), inside the window, and a headroom of 134.5 mV at ff_hot_low and -7.3 mV at ss_hot_lowr (CI run on a clean clone of 4ff2725). An earlier run of the same configuration on Magic's unmerged netlist of the core as drawn before the padding was trimmed on the extracted readings gave -1.04 and -0.89 dB. The gain case is therefore mended, while no share of vdd for vlocm serves the headroom at both hot corners, so the headroom row is listed in signoff/pending as out of reach for this cell.

## Shorter windows, one sweep a chop state, a narrower offset ramp

To bring CI inside its time budget the gain bursts at 4.5, 5.0, 6.0 and 7.5 GHz were cut from 12 to 6 ns, read over 4 ns from 2 ns after their start; 4 ns hold whole cycles of the 0.5 GHz IF and of the LO and RF that leak into it, and the gain script now refuses a window that does not (a 4 ns window at 3.1 GHz would read 3.8 dB high). The 3.1 and 8.7 GHz bursts keep their 10 ns windows. Re-read on the stored waveforms of the CI run of 03c82ef (extracted core), 4 ns windows from the same start read lower than the 10 ns windows by 0.013 to 0.022 dB at 5.0 GHz (calibrated and reset code, all four corners) and by 0.009 to 0.012 dB at 4.5 GHz, and higher by 0.002 to 0.007 dB at 6.0 and 7.5 GHz: the response is still rising by a few hundredths of a dB through the first 10 ns, and the shorter window reads the lower side. The new decks at tt (`signoff sim` of each bench at tt on the extracted core of 03c82ef, this tree):

| bench | figure | 10 ns windows (CI of 03c82ef) | 4 ns windows |
|---|---|---|---|
| system | calibrated gain at 5.0 GHz | +0.619 dB | +0.602 dB |
| system | gain at the reset code | +1.187 dB | +1.170 dB |
| system | supply power | 21.517 mW | 21.516 mW |
| band | gain at 3.1, 4.5, 6.0, 7.5, 8.7 GHz | +1.048, +0.793, +0.360, +0.056, -0.404 dB | +1.048, +0.782, +0.365, +0.060, -0.407 dB |
| drift | held-code gain at 105 C, 5.0 and 8.7 GHz | -0.340, -1.372 dB | -0.357, -1.372 dB |

The code sweeps of the trim, headroom and lines benches are now one dc sweep of a voltage that B sources decode into the code pins, in each chop state, with the code read back at every point (a misread fails the run). The replica errors of the trim bench at tt and in its 20 samples equal those of the 64 separate .op to the printed 0.001 mV; the lines bench at tt holds code 11, cutoff 14.972 GHz and spread 0.847% (0.828% with the .op sweep); the headroom bench at tt reads 213.2 mV as before. The sweep of the trim bench fell from 39 to 10 s and that of the lines bench from 53 to 6 s.

The offset bench now takes the replica error against iref by .op at iref 3% either way of its value, and ramps 16 cycles over the iref that moves the error from +4 to -4 mV at the drains about its zero (0.5 mV a strobe, against 0.38 mV over the 40 cycles of the fixed 0.91 to 1.09 ramp). Its first three samples at tt read offsets of -0.153, -0.433 and 0 mV after the null and 0.802, 2.262 and 0 mV raw, against -0.119, -0.456, 0 and 0.836, 2.239, 0 mV with the fixed ramp in the CI run of 03c82ef, each within one strobe; a sample took about 117 s against 190 s.

## Review cases E1 and E2

E1, vrf behind vbias: the system bench now prints vrf - vbias at the start of each window. In the CI run of 65e560e it reads +2.27, +2.64, +0.46 and +2.26 mV at the calibrated window, 1.68 us after cal_done, at tt, ss_cold, ss_hot and ff_cold (codes 11, 11, 15 and 10; a code step moves vbias by about 6 mV there), and +0.98 and -0.12 mV at the two crossings (codes 14 and 28). At the reset-code window, 1.5 us from the start, it reads -9.3, -12.2, -15.9 and -4.4 mV, because vrf is still charging from the operating point that the logic's outputs set before reset reached them. The calibrated gains are read with under half a code step of lag; the gain at the reset code (a stretch row) is read below its settled value.

E2, settle resolution: the trim bench's calibration at ss_hot was run at four tolerances (scratch runs of scripts/calibration.py trim with the calibration deck's reltol replaced, header and cells of the ss_hot trim run of the CI of 03c82ef, extracted core):

| reltol | cycles | code | trim | settle |
|---|---|---|---|---|
| 2e-3 | 36.01 | 15 | 0 | 0.0586 LSB |
| 1e-3 | 36.01 | 15 | 0 | 0.0602 LSB |
| 1e-4 | 36.01 | 15 | 0 | 0.0639 LSB |
| 1e-5 | 36.01 | 15 | 0 | 0.0653 LSB |

The settle reading moves by 0.007 LSB from 2e-3 to 1e-5, against the 0.2 LSB row, and the code and trim do not move; at tt 1e-3 and 1e-4 gave 0.051 and 0.0535 LSB. The calibration decks of the trim, offset and drift benches therefore run at reltol 2e-3, which takes about 18% less time than 1e-3 (55 against 45 s for the tt calibration deck of 03c82ef run alone); the gain benches keep 1e-3 through their tone windows.

E3, iref at the ends of its tolerance: signoff/crossings.toml now runs the trim bench in CI with iref at 18 uA at ss_hot and 22 uA at ff_cold. They calibrate to codes 17 and 9 (code margin 14 and 9, code error 1 and 0 LSB, settle 0.079 and 0.045 LSB, `signoff sim signoff/crossings.toml trim` on this tree).

## CI time

The CI run on a clean clone of 962d550 (2026-12-22, the machine otherwise idle) exited 0 after 1871 s (31.2 minutes), and its printed bench times added up to 172.5 CPU-minutes (offset 53, band 30, trim 23, drift 13, model 12, lines 11, system 11, flow 5). The CI run of 231f7d5 on the same day, after a restart of the machine, took 972 s and 86 CPU-minutes with the same benches at the same sizes and the same calibrated codes. Between the two commits the netlists are the same, and the benches gained only the calibration retry (which no run of 231f7d5 needed), the model bench's new order, four testbench cases and a project row read from an existing figure, so the halving comes from the machine.

## 300 offset samples

`make offset300` on the design of 962d550 (extracted core, run folder build/work/offset300, 4 cores, 67 minutes) ran 299 of its 300 samples; sample 286 stopped its calibration transient with "timestep too small" and ran at reltol 1e-3 (doc/failures.md). With that sample run again through the calibration retry, the offset after the null has a sigma of 0.64 mV (largest 1.56 mV) and before it 3.71 mV, and the codes run from 10 to 14. The histogram is doc/offset300.png.
