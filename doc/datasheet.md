# lawmix datasheet

lawmix is a downconversion mixer for the receive path of a multiband ultra-wideband radio, delivered as hard IP on IHP SG13G2. It covers RF 3.1 to 8.7 GHz with the LO 0.5 GHz below the RF, so the IF is 0.5 GHz. Two single-balanced cells are tapped along three artificial LC lines (a distributed mixer), which keeps the gain flat over the band. At start-up the IP trims its own tail bias, so that the tail transconductance becomes a fixed ratio of rppd conductances and the conversion gain follows the line terminations rather than the process.

Every figure below names the run that made it and says whether it comes from the extracted core, the schematics or the real-number model.

## Block diagram

```
             10 pF                                             50 ohm
 rf_in ---||--- L/2 --+-- L --+-- L/2 --------------------------/\/\-- vrf -- 30 kohm -- vbias
                      |       |
                    tail 1  tail 2        (sg13_lv_nmos, 192 um each)
                      |       |
 lo_p/n ---||-- L/2 --+-- L --+-- L/2 -- 50 ohm a side -- vlocm (0.92 vdd)
                    switch  switch        (150 um pairs)
                    pair 1  pair 2
 vdd -- 50 ohm -- L/2 --+-- L --+-- L/2 --+-- if_p/n, 50 ohm a side to vdd
                                          |
                                     next stage (high impedance)

 iref --> bias_dac (7 + code units) --> mirror diode --> vbias
 vbias --> replica (tail/8 + 4% pair, 100 mV step) --> StrongARM --> lawmix_cal --> code, trim
 clk, rst_n --> lawmix_cal --> cal_done, cal_error
```

Each line section is 1.06 nH per side with 424 fF per tap and side, so the three lines share one section delay (21.2 ps) and the IF currents of the two cells add in phase at the IF output. The spirals are lumped models with a Q of 8 and sit outside the drawn core. The core itself (cells, terminations, padding, DC blocks, vrf network, replica and DAC) is 563.5 x 148.4 um.

## Ports

| port | type | direction | level |
|---|---|---|---|
| vdd | supply | in | 1.08 to 1.32 V, one supply for analog and logic |
| vss | ground | in | 0 V |
| rf_in | analog, single-ended | in | 50 ohm, -20 dBm nominal, AC-coupled on chip (10 pF), DC level 0 V |
| lo_p, lo_n | analog, differential | in | 100 ohm, 7 dBm (1 V peak differential at the port), AC-coupled on chip (10 pF each) |
| if_p, if_n | analog, differential | out | about 50 ohm differential source at about vdd - 0.2 V, terminated on chip at both line ends |
| iref | analog current | in | 20 uA within 10% at start-up, flowing into the pin, then held at its start-up value over temperature and supply. The code is held after cal_done, so the tail current follows iref. |
| clk | digital | in | 50 MHz, CMOS levels (0 and vdd) |
| rst_n | digital | in | active low, CMOS levels, release may be asynchronous |
| cal_done | digital | out | high once the calibrated code is loaded |
| cal_error | digital | out | high with cal_done when a result ended at a rail or the searches disagreed |

The IF port must drive a high-impedance input of at most 150 fF per side with no DC load. Every gain in this datasheet is taken into that load, except where the 100 ohm load is named.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| iref | 18 to 22 uA at start-up, then held at that value after cal_done |
| LO | 7 dBm from 100 ohm differential, 2.6 to 8.2 GHz |
| RF | -20 dBm from 50 ohm, 3.1 to 8.7 GHz |
| clk | 50 MHz during calibration, may stop afterwards |

Verification runs at four corners. Resistors and capacitors go to their worst case beside slow devices and to their best case beside fast ones.

| corner | devices | vdd | temperature | rppd and cmim |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -40 C | worst case |
| ss_hot | slow | 1.08 V | 105 C | worst case |
| ff_cold | fast | 1.32 V | -40 C | best case |

## Start-up and calibration

While rst_n is low the code is held at 16, the trim at 0, and cal_done and cal_error are low, with or without a clock. Every bench holds rst_n low for 1.6 us after power-up, so that vrf settles at the reset code; shorter holds were not simulated. After rst_n rises, a two-flop synchroniser starts calibration on the second rising clock edge, and cal_done rises on the 36th rising edge after the release (720 ns at 50 MHz). The clock may stop once cal_done is high.

| step | cycles |
|---|---|
| reset synchroniser, step off | 2 |
| offset null at code 16 (sign, then 4 trim bits) | 5 |
| step on, settle, coarse code search | 2 + 5 |
| step off, settle, second null at the coarse code | 2 + 5 |
| step on, chop 0, settle, code search | 2 + 5 |
| chop 1, settle, code search | 2 + 5 |
| load the rounded mean of the two chop codes, raise cal_done | 1 |
| total | 36 |

Keep the LO and RF quiet from the release of rst_n until cal_done and a further 1.5 us, while vrf and the tail gates settle through the 30 kohm feed (five time constants). In every gain bench the RF and LO start 1.68 us after cal_done. For example, with rst_n released at 1.6 us the calibrated code is loaded at about 2.32 us, and the first tone may arrive at 3.82 us.

cal_error is asserted with cal_done when the final trim magnitude is 15, when either chop code ends at 0 or 31, or when the searches disagree more than a working sense chain lets them (chop codes more than 3 apart, the coarse code more than 3 from the chop 0 code, the two trims more than 4 LSB apart, or a repeated first decision that contradicts a clear result). With iref present it stays low at every corner, at both ends of the iref tolerance and in every mismatch sample of the CI run of 231f7d5. With iref missing, the logic testbench raises cal_error in all of its 400 random-comparator calibrations. The same testbench with the comparator seeds 101 to 120 (8000 random-comparator calibrations on the RTL of 868828c) let 3 end without cal_error, so in logic alone cal_error catches a missing reference almost always but not with certainty. On the transistors the decisions are not random: the trim bench at tt with iref at 0 A (`signoff sim signoff/lawmix.toml trim --corner tt --at iref_ua=0` on 868828c, extracted core, nominal and 20 mismatch samples) raised cal_error in all 21 calibrations. Each loaded code 16, and the trim ended at its rail (15 or -15) in the 20 samples and at -10 in the nominal run.

## Results

The figures below come from the CI run (`bash .ci/run`, which runs `signoff run` on every configuration in signoff/) on a clean clone of commit 231f7d5 on 2026-12-22. The benches simulate the drawn core extracted with capacitance only (Magic, parallel fingers merged), with lo_bias, the comparator and the logic as schematics or co-simulation and the spirals as lumped models. "Extracted" marks a transistor-level figure of that netlist, "model" a figure of the real-number model with its parameters read from block runs on the same netlist at the same corner, and "logic" a run of the RTL or of its flow. In that run all 32 rows of lawmix.toml were met, lawmix_core.toml ended SIGNOFF PASS, and crossings.toml SIGNOFF OPEN on the headroom case listed under Limits of the figures. lawmix.toml ended SIGNOFF FAIL only because the patch of one planted fault (steered_half) no longer applied to the redrawn replica schematic. The patch was remade in the next commit, where it drives the model's lowest gain at tt to -6.40 dB (`signoff sim` of the model bench on a patched copy).

| figure | source | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| calibrated code (trim) | extracted | 2 or more from a rail | 11 | 11 | 15 | 10 |
| calibrated gain at RF 5 GHz, dB (system) | extracted | -0.5 to 1.5 | +0.60 | +0.71 | +0.02 | +1.16 |
| lowest calibrated gain of the five RF points, dB (band) | extracted | at least -2 | -0.41 | -0.36 | -1.06 | +0.25 |
| gain ripple over the five RF points, dB (band) | extracted | at most 3 | 1.45 | 1.90 | 1.72 | 1.09 |
| gain at the reset code 16, 5 GHz, dB (system, stretch) | extracted | -0.5 to 1.5 | +1.17 | +1.16 | -0.29 | +2.07 (missed) |
| gain with the code held at the far temperature limit, iref constant at 20 uA, dB (drift) | extracted | at least -2 | -1.37 | -1.90 | +0.53 | -1.29 |
| RF port S11 with the LO off, dB (s11) | extracted | at most -7 | -16.4 | -15.2 | -15.7 | -15.8 |
| RF port S11 in operation, worst of the five RF points, dB (band) | extracted | at most -7 | -17.4 | -15.4 | -15.8 | -19.0 |
| clock cycles from reset release to cal_done (trim) | extracted | at most 40 | 36 | 36 | 36 | 36 |
| code error against the replica's own best code, LSB (trim) | extracted | at most 2 | 1 | 0 | 1 | 1 |
| vbias at a decision, LSB from settled (trim) | extracted | at most 0.2 | 0.05 | 0.04 | 0.06 | 0.05 |
| tail headroom at the LO crossing, mV (headroom) | extracted | at least 50 | 213 | 104 | 81 | 320 |
| lowest ladder cutoff, GHz (lines) | extracted | at least 14 | 14.97 | 14.69 | 14.65 | 14.82 |
| section delay spread over the six taps, % (lines) | extracted | at most 5 | 0.86 | 4.09 | 2.63 | 3.55 |
| supply current, calibrated, LO and RF on, mA (system) | extracted | | 18.05 | 14.57 | 17.70 | 19.98 |
| supply power, mW (system) | extracted | at most 27 at tt | 21.65 | 15.74 | 19.12 | 26.37 |
| LO power at the IF port, highest of the five LO frequencies, dBm into 100 ohm (band) | extracted | | +1.4 | +0.1 | +1.4 | +2.0 |
| SSB noise figure estimate, worst of the five RF points, dB (nf, stretch) | extracted | at most 12 | 8.9 | 8.2 | 10.3 | 8.1 |
| IIP3, two tones at 5.0 and 5.05 GHz, dBm (iip3, stretch) | extracted | at least 0 at tt | +3.2 | | | |
| tail gm with the LO on against 8 k / R_s (model) | extracted | 0.95 to 1.05 | 0.989 | 0.993 | 0.981 | 1.017 |
| model gain at 5 GHz minus the transistors', dB (model) | model | -0.5 to 0.5 | +0.20 | +0.13 | +0.30 | +0.20 |
| lowest model gain from 3.1 to 8.7 GHz by 0.1 GHz, dB (model) | model | at least -2 | -0.64 | -0.77 | -1.47 | +0.25 |

| mismatch run at tt (fixed seeds) | source | limit | result |
|---|---|---|---|
| code error, 20 samples (trim) | extracted | at most 2 LSB in every sample | 0 or 1 |
| cal_error, 20 samples (trim) | extracted | low in every sample | low |
| sense chain offset after the null, referred to the replica gates, 30 samples (offset) | extracted | sigma at most 1 mV | 0.60 mV |
| the same before the null (offset) | extracted | sigma at most 5 mV | 3.76 mV |

| logic | source | limit | result |
|---|---|---|---|
| testbench of lawmix_cal, 751 cases (logic) | logic | no failure, no unknown output | 0 failures, 0 unknown outputs |
| OpenROAD flow of lawmix_cal, routing, antenna and DRC violations (flow) | logic | 0 | 0 |
| setup slack, worst of the slow and fast corners with a 5% derate, ns (flow) | logic | at least 0 | 2.78 |
| hold slack, ns (flow) | logic | at least 0 | 0.13 |

The reset-code gain is a stretch row of the specification. At ff_cold the uncalibrated tail runs 0.57 dB above the window, which is the error that calibration removes. With the code held at rst_n low and no clock edge, the DAC pins read code 16 and cal_done is low at every corner (reset_hold). cal_error stayed low in every calibration of the run. At the crossings of crossings.toml the calibrated 5 GHz gain is -0.25 dB (fast devices, 1.08 V, 105 C) and -0.16 dB (slow devices, 1.08 V, 105 C, low rppd), and with iref at 18 uA (ss_hot) and 22 uA (ff_cold) the code lands at 17 and 9 with cal_error low.

### Records

S11 in operation, the LO level at the IF port and the NF estimate at the five RF points come from the band and nf benches of the same CI run. The gain into 100 ohm and the NF bracket are records outside CI, made by `make datasheet-runs` with `signoff sim` on one core on the extracted core at the four corners, on the design of 962d550 (run folders build/work/datasheet/load100 and build/work/datasheet/nf).

#### Gain into a 100 ohm load

The IF port is a terminated source of about 50 ohm differential, so a resistive load costs gain. benches/load100.sp repeats the system bench (calibration from reset, 6 ns bursts at RF 5 GHz, LO 4.5 GHz) with a resistor rload across if_p and if_n beside the 150 fF per side, once at 100 ohm and once at 1 Gohm for the high-impedance stage alone. The gain into 100 ohm is the power delivered to that resistor over the available RF power.

| corner | code | calibrated gain, high impedance (dB) | calibrated gain into 100 ohm (dB) | cost (dB) | reset-code gain, high impedance (dB) | reset-code gain into 100 ohm (dB) | supply current, high impedance (mA) | supply power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | +0.60 | -2.77 | 3.38 | +1.17 | -2.16 | 18.05 | 21.65 |
| ss_cold | 11 | +0.71 | -2.94 | 3.65 | +1.16 | -2.47 | 14.57 | 15.74 |
| ss_hot | 15 | +0.02 | -3.55 | 3.57 | -0.29 | -3.89 | 17.70 | 19.12 |
| ff_cold | 10 | +1.16 | -2.00 | 3.16 | +2.07 | -1.01 | 19.98 | 26.37 |

Into 100 ohm the calibrated gain at 5 GHz is -2.00 dB at ff_cold and between -2.77 and -3.55 dB at the other corners, so the specification's -2 dB holds only into the high-impedance stage. The supply current is that of the high-impedance run. The 100 ohm load raises it by less than 0.07 mA.

#### RF port match in operation

The band bench reads S11 at each RF point from the incident wave (half the source voltage) and the reflected wave (the port voltage less that half) at the RF frequency, with the LO on and the code calibrated. The specification's row is held by the s11 bench, which reads the port by .ac with the LO off at codes 0 and 31, and the project row s11_operating holds the worst of the five readings below at -7 dB or less.

S11 in dB, calibrated, LO 7 dBm, RF -20 dBm:

| corner | 3.1 GHz | 4.5 GHz | 6.0 GHz | 7.5 GHz | 8.7 GHz | worst |
|---|---|---|---|---|---|---|
| tt | -17.4 | -18.5 | -19.8 | -21.4 | -22.1 | -17.4 |
| ss_cold | -15.4 | -16.2 | -18.0 | -20.7 | -23.1 | -15.4 |
| ss_hot | -15.8 | -16.7 | -18.3 | -21.0 | -23.1 | -15.8 |
| ff_cold | -19.0 | -20.4 | -20.9 | -21.2 | -21.1 | -19.0 |

#### LO leakage at the IF port

A single-balanced cell passes the LO to its drains, so the IF port carries the LO about 20 dB above the IF tone. The table gives the differential IF amplitude at the LO frequency as power into 100 ohm. The next stage must tolerate it or filter it.

LO power at the IF port in dBm into 100 ohm differential, at the LO of each RF point (RF - 0.5 GHz):

| corner | 3.1 GHz | 4.5 GHz | 6.0 GHz | 7.5 GHz | 8.7 GHz | highest |
|---|---|---|---|---|---|---|
| tt | +0.4 | +0.7 | +1.1 | +1.4 | +1.4 | +1.4 |
| ss_cold | -0.6 | -0.3 | -0.1 | +0.1 | +0.1 | +0.1 |
| ss_hot | +0.9 | +1.0 | +1.2 | +1.4 | +1.4 | +1.4 |
| ff_cold | +0.5 | +1.0 | +1.6 | +2.0 | +1.9 | +2.0 |

At tt the LO reaches the port at 466 to 525 mV peak differential, against an IF tone of 43 to 50 mV.

#### Noise figure estimate

The nf bench calibrates the code as the lines bench does (a dc sweep of the code in both chop states, then the last code whose replica error is positive), holds the switches at their on-state operating point and takes .noise of the RF path. Its figure is the worst of the five RF points. The bracket (benches/nf_bracket.sp, outside CI) refers the IF noise with both switch gates at vlocm to the input through the on-state gain of the same run. Both are estimates.

SSB noise figure estimate in dB with the switches on, the bracket with both gates at vlocm in parentheses:

| corner | code | 3.1 GHz | 4.5 GHz | 6.0 GHz | 7.5 GHz | 8.7 GHz | nf_ssb_db (worst) | bracket, worst |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 8.9 (9.6) | 8.6 (9.7) | 8.4 (9.8) | 8.5 (9.8) | 8.9 (9.9) | 8.91 | 9.92 |
| ss_cold | 11 | 8.1 (8.5) | 7.9 (8.6) | 7.8 (8.7) | 7.9 (8.8) | 8.2 (8.9) | 8.17 | 8.92 |
| ss_hot | 15 | 9.8 (10.9) | 9.6 (11.2) | 9.6 (11.3) | 9.8 (11.2) | 10.3 (11.5) | 10.32 | 11.54 |
| ff_cold | 10 | 8.1 (8.6) | 7.7 (8.7) | 7.4 (8.6) | 7.4 (8.6) | 7.7 (8.7) | 8.07 | 8.71 |

#### Offset histogram

`make offset300` runs the offset bench on 300 fixed-seed mismatch samples at tt on the extracted core. Each sample calibrates from reset, then ramps iref through the comparator's trip point in both chop states, and the offset is the half difference of the two trip points referred to the replica gates. The run was made on the design of 962d550 (run folder build/work/offset300, 67 minutes on 4 cores). Sample 286 stalled in its calibration transient in that run and was run again with the calibration retry of doc/failures.md, which the other 299 samples never needed.

| figure, 300 samples at tt | value |
|---|---|
| offset after the null, sigma | 0.64 mV (mean -0.03 mV) |
| offset after the null, largest magnitude | 1.56 mV (28 samples above 1 mV) |
| offset before the null, sigma | 3.71 mV (mean -0.38 mV, from -12.7 to +8.8 mV) |
| calibrated code | 10 to 14 (11 or 12 in 242 samples) |
| final trim | -10 to +13 LSB |

The specification's 1 mV applies to the sigma, which CI reads over 30 samples. The histogram is drawn by `python3 scripts/plot_offset.py build/work/offset300 --out doc/offset300.png`.

![Offset histogram](offset300.png)

### Model figures

Gain against LO power and compression are model figures. `make model-records` runs the model bench at tt, which reads the model's parameters from block runs on the extracted core, and then runs the model on fine grids (CSV files under build/model_records). The figures below come from that target on the netlists of 962d550 with the model bench of 2f9774d, which takes the block runs at the calibrated code (run folder build/work/model_records, extracted core). In these records p11 follows the LO level through equation (6) of Design and Analysis of an Ultrawide-Band Distributed CMOS Mixer, Section II, with the LO peak at the cells read in the block run (0.99 V at 7 dBm). At 7 dBm that p11 lies below the hard-switching 2/pi of the model bench, so the records read 0.27 dB below the bench's own model gain at 5 GHz (+0.80 dB, against +0.60 dB from the transistors).

Model gain in dB at tt, LO 0.5 GHz below the RF, RF -20 dBm:

| LO power | RF 3.1 GHz | RF 5.0 GHz | RF 8.7 GHz |
|---|---|---|---|
| -5 dBm | -6.44 | -6.95 | -8.40 |
| 0 dBm | -0.40 | -0.92 | -2.36 |
| 4 dBm | +0.78 | +0.26 | -1.18 |
| 7 dBm (nominal) | +1.04 | +0.53 | -0.92 |
| 10 dBm | +1.16 | +0.64 | -0.80 |
| 13 dBm | +1.22 | +0.70 | -0.74 |

Below about 4 dBm the switches no longer steer the whole tail current, and the gain falls quickly. Over the RF band and an IF from 0.1 to 1.0 GHz the model's gain at 7 dBm stays between -0.92 and +1.05 dB, and at any one RF the gain changes by at most 0.013 dB as the IF moves over that range.

The model's compression is a cubic term fitted to the transistors' IIP3 at tt (+3.1 dBm, iip3 bench), because the switches, lines and IF swing are not modelled apart. At RF 5 GHz and LO 7 dBm its small-signal gain is +0.56 dB, and the input-referred 1 dB compression point is -6.5 dBm.

| RF power | -30 dBm | -20 dBm | -14 dBm | -10 dBm | -8 dBm | -6 dBm | -4 dBm |
|---|---|---|---|---|---|---|---|
| model gain at 5 GHz, dB | +0.56 | +0.53 | +0.40 | +0.13 | -0.13 | -0.57 | -1.32 |

## Plots

Each plot is drawn by a committed script from the run named beside it. CI leaves its runs under build/signoff/lawmix of the clone it ran in, and `make datasheet-runs` draws the first three plots again after a CI run in the same tree.

| plot | run | command |
|---|---|---|
| calibrated gain over RF at every corner, the transistors' five points with the model's curve | CI run of 231f7d5 (band and model benches) | `python3 scripts/plot_gain.py build/signoff/lawmix --model-runs build/signoff/lawmix --out doc/gain_corners.png` |
| S11 over frequency, LO off and in operation | CI run of 231f7d5 (s11 and band benches) | `python3 scripts/plot_s11.py --lo-off build/signoff/lawmix --operating build/signoff/lawmix --out doc/s11.png` |
| NF estimate over RF with the bracket | `make datasheet-runs` on 962d550 (nf and nf_bracket benches) | `python3 scripts/plot_nf.py --estimate build/work/datasheet/nf --bracket build/work/datasheet/nf --out doc/nf.png` |
| offset histogram, 300 samples | `make offset300` on 962d550 | `python3 scripts/plot_offset.py build/work/offset300 --out doc/offset300.png` |
| drawn core | layout of 231f7d5 | `make plots` (scripts/plot_layout.py in KLayout) |

![Calibrated gain over RF at every corner](gain_corners.png)

![RF port S11](s11.png)

![NF estimate](nf.png)

![Drawn core](layout.png)

## Limits of the figures

The noise figures are estimates. ngspice has no periodic noise analysis, so the nf bench holds the switches at their on-state operating point and raises the static noise figure by pi^2/4, the factor by which a hard-switched pair passes the signal at 2/pi while passing white noise at full power. The noise of the IF terminations gets the same factor, which overstates it. The bracket holds both switch gates at vlocm for the whole LO cycle, which overstates the switch noise, so the true figure lies between the two curves.

The gains are read over 4 ns (4.5, 5.0, 6.0 and 7.5 GHz) or 10 ns (3.1 and 8.7 GHz) windows that start 2 ns after each burst, so they are the response after about 20 IF cycles, not a settled tone. Shorter windows read 0.01 to 0.02 dB below 10 ns windows at 4.5 and 5 GHz (doc/results.md).

Slow devices at 105 C and 1.08 V with low rppd (a crossing of the specification's ranges, not one of the four corners) calibrate to a high code, and the tail of cell 2 leaves saturation at the LO crossing. In the CI run of 231f7d5 (extracted core) the headroom bench reads -7.3 mV at its dc-sweep code 28 against the 50 mV of the specification, while the system bench calibrated to code 29 and still read -0.16 dB at 5 GHz. At code 29 the tail carries more current, so the headroom there is likely lower than -7.3 mV; it was not read. Three recorded attempts with a higher vlocm reached at most 49 mV and cost the fast hot corner up to 0.44 dB, so this row stays open (doc/failures.md).

The drift figures hold iref at 20 uA from calibration to the far temperature limit, so they do not cover an iref that moves after cal_done; no such case was run. At ss_cold the held-code gain in the CI run of 231f7d5 (extracted core) is -1.90 dB, 0.10 dB above the specification's -2 dB, which leaves little room for a fall of the tail current there.

The gain at the reset code is read 1.5 us after reset, while vrf is still 4 to 16 mV from its settled value (the system bench prints vrf_lag_uncal_mv). The calibrated gain is read after vrf has settled to within 3 mV.

With iref missing every comparator decision is set by offset and noise. The logic then raises cal_error in every calibration of its testbench and in all 21 whole-circuit calibrations with iref at 0 A, but 3 of 8000 random-comparator calibrations with other seeds ended without it (Start-up and calibration), so cal_error is not a certain detector of a missing iref.
