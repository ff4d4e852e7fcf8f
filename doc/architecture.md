# lawmix architecture as built

lawmix is a two-cell distributed downconversion mixer for RF 3.1 to 8.7 GHz on IHP SG13G2, with the LO 0.5 GHz below the RF and the IF at 0.5 GHz. This page describes the design as it stands in the schematics and top level, with the numbers that verification needs. Where the first build moved away from the original plan, the reason is given and doc/failures.md has the run that showed it. Measured figures name their run: "CI run" is the run that the README's results name, and the other runs are described in doc/results.md and doc/failures.md.

## Lines

| quantity | value | note |
|---|---|---|
| section L per side | 1.06 nH | lumped spiral model, cells/spiral.spice |
| capacitance per tap and side | 424 fF | device and wire load, topped up by cap_cmim padding trimmed on each tap's reading in operation on the extracted core at tt |
| padding | 149 and 124 fF (RF taps 1 and 2), 259 and 249 fF (LO), 240 and 187 fF (IF) | set per tap, because the two cells differ in operation (doc/results.md, line taps in operation) |
| ladder cutoff 1/(pi sqrt(L C)) | 15.0 GHz at tt, 14.65 GHz lowest over corners (lines bench on the extracted core, CI run of 65e560e) | the row takes the larger tap of each line |
| section delay sqrt(L C) | 21.2 ps | equal on the six taps within 4.1% over corners (the same run) |
| spiral | L with series Rs and parallel Rp = 256 Rs | Q of 8 at 5.2 GHz, 7.0 at 3.1 and 8.7 GHz (spiral_q bench, CI run) |
| terminations | rppd 50 ohm a side | RF to vrf, LO to vlocm, IF at both ends to vdd |
| DC blocks | 10 pF cap_cmim at rf_in, lo_p and lo_n | two 5 pF cells each |

Each tap is read in operation (LO 7 dBm at 4.5 GHz, RF -20 dBm at 5.05 GHz, a 0.5 GHz test current on the IF line, the calibrated code), from the current through a 0 V probe between the tap and the core over the tap voltage at the line's own fundamental, the LO and IF lines differentially. The cutoff row takes the larger tap of each line and the delay row the spread of sqrt(L C) over the six taps, so that one low tap fails it.

The IF output is the far end of the IF line, terminated on chip, so the port is a source of about 50 ohm differential. The next stage must be a high-impedance input of at most 150 fF per side with no DC load.

Conversion gain is the IF voltage referred to the nominal 100 ohm over the available RF power, G = (V_IF,diff,peak^2 / 200 ohm) / P_av,RF. For n matched cells on lossless lines it is (n gm / (2 pi))^2 x 50 x 100 ohm^2.

## Cell and bias

| device | size | operating point at tt, code 11 |
|---|---|---|
| tail | 192 um (96 fingers of 2 um), L 0.13 um | 6.9 mA at code 11 (fixed-code gain transient at tt, a block run before R_s was lowered) |
| switch pair | 150 um each (75 fingers), L 0.13 um | 0.5 V peak per side around vlocm |
| mirror diode | 16 um (tail/12) | |
| replica pair | 25 um a side (tail/8 plus 4%), 4 instances of 6.24 um each | the tail's gm with the LO on is 4% above 8 times the replica's DC gm at equal vbias |
| replica cascodes | 96 um each, gate vcas = 0.975 vdd | |
| replica loads R_L | rppd about 250 ohm, 33 um2 each | |
| step resistor R_s | rppd, about 1660 ohm at tt, centre tap on vbias | sized for +0.5 dB calibrated gain at tt |

The tail was first 100 um, then 128 um. At 1.08 V and 105 C on slow devices a 128 um tail under 100 um switches peaked at 43.5 mS with the LO on, below its 48 mS target, because its drain left saturation. The 192/150 cell reaches the target there with the tail drain at about 0.5 V (the same transient at the new sizes).

vlocm comes from an rppd string (8 kohm, 0.15 mA) at 0.92 vdd with 24 pF of cap_cmim, because the LO terminations return through it. vcas is a tap of the same string. The cascode gate is set so that the gm the replica nulls matches the tail's gm with the LO on at each corner (within 1% at tt, -3% at ss_hot, +4.7% at ff_cold in the LO-on transients of doc/results.md). Equal mean Vds, the first rule, would have needed the gate above vdd.

## Calibration

bias_dac mirrors iref (20 uA within 10%, into the pin) into PMOS units of nominally 28 uA (7/5 of iref; the units deliver about 32 uA at tt, because they run at a larger Vsd than their reference diode) and feeds N = 7 + code of them to the mirror diode, so N runs from 7 to 38, about 0.4 to 2.2 of the typical current. The original range (12 + code units of 20 uA) ran out when rppd spread opposed the devices or iref was 10% off.

The RF termination returns to vrf, which is decoupled by 10 pF and fed from vbias through 30 kohm of rppd. vbias carries the mirror diode, the replica gates and the step network. The 30 kohm (first 10 kohm) keeps the current that a code step draws from vbias into the lagging vrf small. The PMOS unit gates (vpref) are held by a diode of eight units at eight times the unit current, because switching units kick vpref through their drains and a one-unit diode took 25 ns to recover (a code-step bench of the bias chain at ss_hot, doc/failures.md). Together these keep vbias within 0.06 LSB of its settled value at every decision (trim bench, CI run).

The replica is a copy of one tail, an eighth of it plus 4%, as two devices whose gates sit I_s R_s apart around vbias (I_s = 1.86 units, 60 uA at tt, so that the step is 99.9 mV in the replica sweep at tt). The 4% answers the tail's gm with the LO on, which sits 4 to 10% above eight times the replica's DC gm at equal vbias over the corners (gm_ratio 1.04 at tt and 1.07 at ff_cold with an exact eighth). R_s is 4.9% shorter and I_s 4.9% larger than with the exact eighth, so that every corner calibrates to the code it had and the step stays at 100 mV; gm_ratio then reads 0.99, 0.99, 0.98 and 1.02 at tt, ss_cold, ss_hot and ff_cold (model bench, scratch runs on this design). Every current of the replica and the DAC comes from the same unit reference, so only ratios matter. A copy k I_s (k = 12, 24 NMOS units) is steered into one replica drain, so the drain difference is (I_a - I_b - k I_s) R_L and crosses zero where gm_rep = k / R_s, that is gm_tail = 8 k / R_s, about 58 mS at tt from R_s. step_on removes the step and the steered current. chop swaps both between the sides. trim sinks a signed current (sign and 4 bits, 7 uA steps, about 1 mV at the replica gates in the replica offset bench at tt) from one drain. All three currents are copies from the DAC's unit reference, so the comparison does not depend on iref.

The comparator is a StrongARM latch with a 40u/0.2u input pair, reset devices on all four internal nodes and a NOR SR latch. It evaluates while clk is low, so it decides on the falling edge, and the logic reads its decision at the next rising edge.

lawmix_cal (rtl/lawmix_cal.sv) runs this sequence, one decision per clock:

| step | cycles |
|---|---|
| reset synchroniser, step off | 2 |
| offset null at code 16 (sign, then 4 trim bits) | 5 |
| step on, chop 0, settle, coarse code search | 2 + 5 |
| step off, settle, second null at the coarse code | 2 + 5 |
| step on, chop 0, settle, code search | 2 + 5 |
| chop 1, settle, code search | 2 + 5 |
| load the rounded mean, raise cal_done | 1 |
| total | 36 (limit 40) |

The second null is there because the trim is a fixed current while the pair's offset current scales with gm, so a null taken at code 16 over- or under-corrects at the calibrated code. cal_error is raised with cal_done when the final trim magnitude is 15 or either chop code ends at 0 or 31, and also when the searches disagree beyond what a working chain gives: chop codes more than 3 apart, the coarse code more than 3 from the chop 0 code, the first and final trims more than 4 LSB apart, or a settle cycle (or the second synchroniser cycle, for the first null) whose decision, a repeat of the next search's first one, contradicts a result that ended at least 3 codes or trim LSB from the search's start. Codes are compared as unsigned values (chop codes 1 and 30 are 29 apart) and trims as signed values with -0 equal to +0; a code search starts at 16 and a null at trim 0. With iref present these spreads stayed within 2 in the trim bench at the four corners, the two iref corners and 20 mismatch samples, and the calibration_clean rows hold cal_error low there. A held reset sets the outputs by level (code 16, trim 0, step and chop off, cal_done low), so they hold even when no clock edge has come. A two-flop synchroniser releases the state machine two rising edges after rst_n rises, and those two cycles serve as the settling time before the first null. After cal_done step_on and chop return to 0 and the result holds until the next reset, so the clock may stop.

The LO and RF stay quiet from reset release until cal_done and a further 1.5 us (five time constants of vrf).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_in | in | 50 ohm single-ended, AC-coupled |
| lo_p, lo_n | in | 100 ohm differential, 7 dBm, AC-coupled |
| if_p, if_n | out | about 50 ohm differential source, terminated on chip; high-impedance load of at most 150 fF per side, no DC load |
| iref | in | 20 uA within 10% into the pin |
| clk | in | 50 MHz |
| rst_n | in | low holds the reset code; release starts calibration |
| cal_done, cal_error | out | |

## Verification

signoff/lawmix.toml (kind models) holds every row of the specification and the project's own rows. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C), with resistors and capacitors at their worst case beside the slow devices and their best case beside the fast ones.

| bench | what it runs | figures |
|---|---|---|
| system | whole circuit, logic in d_cosim; a 6 ns burst at 5 GHz at the reset code after 1.5 us, calibration, a 6 ns burst at 5 GHz 1.68 us after cal_done | gain_db, gain_uncal_db, power_mw, cycles |
| headroom | the tail fingers found in the netlist by their nets; dc sweep of the code to the calibrated code, then LO and RF on for 8 ns | headroom_mv |
| band | calibration, then bursts at RF 3.1 (12 ns), 4.5, 6.0, 7.5 (6 ns each) and 8.7 GHz (12 ns) from 1.68 us after cal_done; S11 from the reflected wave and the LO level at the IF port over the same windows | gain_min_db, ripple_db, s11_operating_max_db, lo_leak_max_dbm |
| drift | calibration at the corner, then bursts at 5.0 (6 ns) and 8.7 GHz (12 ns) with the code held at the far temperature limit | gain_min_db |
| trim | calibration, then a dc sweep of the code (B sources decode one swept voltage into the code pins, and the bench checks the code read back at every point) in both chop states at the final trim | cycles, code_error_lsb, code_margin, settle_lsb |
| offset | calibration; an .op of the replica error against iref (3% either way) at the calibrated code and trim; then in each chop state an iref ramp of 16 cycles that moves the replica error from +4 to -4 mV at the drains about its .op zero | offset_mv, raw_offset_mv |
| lines | .op sweep to the calibrated code, then a 24 ns transient in operation with a 0 V probe at every tap | cutoff_ghz, delay_spread_pct |
| s11 | .ac of the RF port at codes 0 and 31 | s11_max_db |
| nf | calibrated code by a dc sweep, then .noise of the RF path with the switches static at RF 3.1, 4.5, 6.0, 7.5 and 8.7 GHz; the static noise figure is raised by pi^2/4, the factor by which a hard-switched pair passes white noise against the signal, and the image band's source noise is not counted apart (an estimate) | nf_ssb_db (worst of the five) |
| iip3 | calibration, then tones at 5.00 and 5.05 GHz, LO 4.5 GHz, 20 ns window | iip3_dbm |
| logic | self-checking RTL testbench in Icarus | failures, unknown_outputs |
| model | calibration and a 6 ns burst at 5 GHz on the whole circuit; at the code it loaded, an 8 ns transient in operation for the tail gm and C_p with the LO on, the tap admittances and the terminations; the model in Icarus | error_db, gm_ratio, gain_min_db (model, 3.1 to 8.7 GHz by 0.1 GHz) |
| flow | lawmix_cal through the stock ORFS flow on ihp-sg13g2 with both library corners and a 5% derate, KLayout DRC of the final GDS | violations, setup_slack_ns, hold_slack_ns |
| reset_hold | logic in d_cosim with reset held and no clock | reset_code, reset_done |

Tone windows start 2 ns after their burst and hold whole cycles of the 0.5 GHz IF and of the LO and RF that leak into the IF (the gain script refuses a window that does not): 4 ns at RF 4.5, 5.0, 6.0 and 7.5 GHz, 10 ns at 3.1 and 8.7 GHz, 20 ns for IIP3, with steps of about 2.1 ps forced inside them by a gated 125 GHz digital marker (the scripts refuse a window with a step over 2.2 ps), and the IF amplitude is a Fourier sum at 0.5 GHz. Calibration runs with the tones off and no maximum step (gear, reltol 1e-3 in the gain decks, 2e-3 in the calibration decks of the trim, offset and drift benches, where the settle reading moves by 0.007 LSB from 2e-3 to 1e-5). The project's own rows, at every corner: ladder cutoff at least 14 GHz and section delays within 5% (longest minus shortest over their mean); tail headroom at the LO crossing at least 50 mV above saturation; the calibrated code at least 2 codes from either rail; vbias at each decision within 0.2 LSB of its settled value; raw offset sigma at most 5 mV; tail gm with the LO on within 5% of 8 k / R_s; cal_error low in every calibration with iref present (corners and 20 mismatch samples); the model's lowest gain over the band at least -2 dB.

## Gain model

model/lawmix_model.sv codes equation (10) of Design and Analysis of an Ultrawide-Band Distributed CMOS Mixer, Section II, for n = 2: the single-cell factor gm p11 / 2 with p11 = 2/pi, the gate pole (r_g of 1.59 ohm from the recorded RC run, under 0.01 dB), the tail-node pole C_p / g_m,LO, the common line loss exp(-n (alpha_IF + alpha_RF) / 2), the ladder factor and the array factor as 2 cosh(gamma / 2). The paper's ladder factor 1 / (1 - (omega / omega_c)^2) is the rise of the tap voltage and of the IF transimpedance on a ladder with image-matched ends. Our ladders end in fixed rppd terminations on half sections, where that closed form put the model 1.06 dB above the transistors at tt and 1.87 dB at ff_cold, so the model computes the factor from an ABCD chain of the actual sections, taps and ends; with image-matched ends the chain gives the paper's value, and with matched resistive ends at low frequency it gives 1 (both are unit tests). The gain is referred to the terminations at the corner and reported as the project defines it (IF voltage into the nominal 100 ohm over the available RF power). Lossless lines at 60 mS give +2.61 dB.

The model bench (scripts/model.py) first calibrates the whole circuit and takes a 5 GHz burst, then reads every parameter from block runs at its corner at the code that calibration loaded: the tail gm, g_m,LO and C_p of each cell with the LO on from a transient in operation, alpha and beta of each line section from the tap admittances read as the lines bench reads them, and the terminations, DC block, R_s and end wiring from the netlist, each rppd and cmim at its corner value by an .op of a copy. A dc sweep of the code reads R_s and the line ends, and its code is printed beside the calibrated one (code_sweep). The bench prints the model's 5 GHz gain less the burst's. `make model-records` writes the model's gain on a fine grid of RF and LO frequency, against LO power (p11 from equation (6) with V_x read in the block run) and against RF power (a cubic tail fitted to the transistors' IIP3), all labelled as model figures.

## Drawn core

layout/lawmix_core.py draws lawmix_core as its schematic stands: both mixer cells, the rppd terminations, the cmim padding and DC blocks, the vrf network, the replica and bias_dac. lo_bias, the comparator and the logic stay schematic or co-simulated, and the spirals stay lumped models outside the core. The core is 563.5 x 148.4 um.

| matching rule | as drawn |
|---|---|
| tail fingers and replica units share finger width, L and orientation, the replica between the tails | 2 um fingers, L 0.13 um, vertical poly, the replica between mixer_cell 1 and mixer_cell 2 |
| replica units in a common centroid with dummies | ABBA over BAAB, a dummy at each row end, one table in the script sets every unit's place and connections |
| R_s, R_L and the terminations from one rppd unit | one strip width for R_s and R_L, interdigitated with dummy strips; one unit for every termination |
| DAC units in a common-centroid array | a 7 x 7 array in a ring of dummies, the vpref diode round the one-unit bit in the middle, every group in pairs mirrored through the centre; the mirror diode on the array's axis just outside its well |
| LO and IF halves mirror-symmetric | each mixer_cell is drawn as a half and its mirror image |

The DAC sits east of mixer_cell 2 rather than under the tails, because the RF routes to the tail gates would have had to pass it and the RF tap wiring would have gone over its 37 fF budget. Every tap is a pin on the north (LO and IF) or south (RF) edge in line order.

Sign-off extracts capacitance only. The benches simulate Magic's extraction with the parallel fingers merged (make extract), and the resistance budgets are shown by `make layout-rc` outside CI (doc/results.md).
