# lawmix

lawmix is a two-cell distributed downconversion mixer for RF 3.1 to 8.7 GHz on IHP SG13G2, delivered as hard IP for the receive path of a multiband ultra-wideband radio. The LO sits 0.5 GHz below the RF and the IF is 0.5 GHz. At start-up the IP trims its own tail bias, so that the tail transconductance becomes a fixed ratio of rppd conductances and the conversion gain follows the line terminations rather than the process.

A chip team integrating lawmix should start with the datasheet, doc/datasheet.md. The design itself (lines, cell, bias, calibration, verification, the drawn core and the gain model) is described in doc/architecture.md.

## How it works

Each cell is an sg13_lv_nmos tail under an NMOS switch pair. The tail gates tap a 50 ohm single-ended RF line, the switch gates tap a 100 ohm differential LO line, and the switch drains tap a 100 ohm differential IF line. All three lines are LC ladders of half, full and half sections (1.06 nH, 424 fF per tap and side), so their section delays are equal and the IF currents of the two cells add in phase at the IF output (beta_IF = beta_RF - beta_LO, as in Design and Analysis of an Ultrawide-Band Distributed CMOS Mixer, Section II). The spirals are lumped models with a Q of 8 outside the drawn core, the terminations are rppd, and cap_cmim padding tops every tap up to 424 fF.

```
 rf_in -||- rf_a -L/2- rf_1 -L- rf_2 -L/2- rf_b -- 50 -- vrf (10 pF) -- 30k -- vbias
                        |tail 1   |tail 2
 lo_p/n -||- lo_a -L/2- lo_1 -L- lo_2 -L/2- lo_b -- 50 -- vlocm (0.92 vdd, 24 pF)
                        |switches |switches
 vdd -- 50 -- if_a -L/2- if_1 -L- if_2 -L/2- if_p/n -- 50 -- vdd

 iref -> bias_dac (7 + code units of 28 uA) -> mirror diode (tail/12) -> vbias
 vbias +/- 50 mV -> replica (tail/8 + 4% pair, chop, step, trim) -> strongarm -> lawmix_cal
 clk, rst_n -> lawmix_cal -> code[4:0], trim[4:0], chop, step_on -> cal_done, cal_error
```

The replica is a scaled copy of one tail (an eighth of it, plus 4%) as two devices whose gates sit a step apart around vbias. The step is a current through a centre-tapped rppd R_s, and a copy k I_s of that current is steered into one replica drain. The drain difference crosses zero where the replica gm equals k / R_s, so the search sets gm_tail = 8 k / R_s, a ratio of rppd values like the terminations. The pair is 4% wider than an eighth of the tail because the tail's gm with the LO on runs that much above eight times the replica's DC gm at the same vbias. The comparator is a StrongARM latch clocked on the falling edge of clk, whose SR latch holds the decision for the logic at the next rising edge.

lawmix_cal (SystemVerilog) first nulls the sense chain with the step off (a sign decision and a 4-bit trim search), then searches the 5-bit code with the step on, nulls again at the code it found, and searches the code once in each chop state. It loads the rounded mean of the two chop codes and raises cal_done on the 36th rising clock edge after reset is released (the first two of them pass through the reset synchroniser). The second null is there because the trim is a fixed current while the pair's offset current scales with gm. cal_error is raised with cal_done when a result ends at a rail, or when the searches disagree more than a working sense chain lets them: the two chop codes more than 3 apart, the coarse code more than 3 from the chop 0 code, the two trims more than 4 LSB apart, or a repeat of a search's first decision that contradicts a result at least 3 codes (or trim LSB) from where the search started. A missing iref leaves every decision to noise, and the logic then raises cal_error in all 400 random-comparator calibrations of its testbench (3 of 8000 with other seeds pass).

The core (both cells with their terminations and padding, the DC blocks, the vrf network, the replica and bias_dac) is drawn by layout/lawmix_core.py, one KLayout script that places IHP's SG13_dev PCells and draws every wire. It reads every device size from the xschem netlists, so a size changed in a schematic reaches the layout and LVS compares the two. The replica sits between the two tails with its pair units in an ABBA/BAAB common centroid, the DAC units form a common-centroid array with the vpref diode in its middle, all rppd strips share one unit width, and the LO and IF halves of each cell are mirror images. The taps are pins on the core's edge in line order, so that the three rows of lumped spirals sit outside it. The padding is trimmed on the tap capacitance read in operation on the extracted core.

![Drawn core](doc/layout.png)

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply for analog and logic |
| rf_in | in | 50 ohm single-ended, -20 dBm nominal, AC-coupled on chip (10 pF) |
| lo_p, lo_n | in | 100 ohm differential, 7 dBm, AC-coupled on chip (10 pF each) |
| if_p, if_n | out | IF line output. The line is terminated on chip at both ends (50 ohm per side to vdd at each end), so the port is a source of about 50 ohm differential at about vdd - 0.2 V. It must drive a high-impedance input of at most 150 fF per side with no DC load. A 100 ohm differential load costs 3.2 to 3.7 dB of gain over the corners (doc/datasheet.md). |
| iref | in | 20 uA within 10%, flowing into the IP from the chip's bias generator |
| clk | in | 50 MHz calibration clock. It may stop once cal_done is high, and the code then holds. |
| rst_n | in | Low holds the code at 16, the trim at 0 and cal_done and cal_error low, with or without a clock. Its release may be asynchronous: a synchroniser starts calibration two rising clock edges later. |
| cal_done | out | High once the calibrated code is loaded |
| cal_error | out | High with cal_done when a result ended at a rail or the searches disagreed (a missing iref, a broken sense chain) |

Keep the LO and RF quiet from reset release until cal_done and a further 1.5 us, while vrf and the tail gates settle through the 30 kohm feed (five time constants).

## Results

All figures below come from the CI run (`bash .ci/run`, which runs `signoff run` on signoff/lawmix.toml, signoff/lawmix_core.toml and signoff/crossings.toml) on a clean clone of commit 65e560e on 2026-12-22. Every bench simulated the drawn core extracted with capacitance only (Magic's extraction with the parallel fingers merged, make extract), with lo_bias, the comparator and the logic as schematic or co-simulated blocks and the spirals as lumped models. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives worst case), ss_hot (1.08 V, 105 C, passives worst case) and ff_cold (1.32 V, -40 C, passives best case).

| figure (extracted core) | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| calibrated gain at RF 5 GHz, dB (system) | -0.5 to 1.5 | +0.60 | +0.71 | +0.02 | +1.16 |
| lowest calibrated gain of the five RF points, dB (band) | at least -2 | -0.41 | -0.36 | -1.07 | +0.25 |
| gain ripple over the five points, dB (band) | at most 3 | 1.45 | 1.90 | 1.72 | 1.09 |
| gain at the reset code 16, dB (system, stretch) | -0.5 to 1.5 | +1.17 | +1.16 | -0.29 | +2.07 |
| calibrated code (trim) | | 11 | 11 | 15 | 10 |
| code error against the replica's own best code, LSB (trim) | at most 2 | 1 | 0 | 1 | 1 |
| clock cycles from reset release to cal_done (trim) | at most 40 | 36 | 36 | 36 | 36 |
| vbias at a decision, LSB from settled (trim) | at most 0.2 | 0.05 | 0.04 | 0.06 | 0.05 |
| RF port S11, dB (s11) | at most -7 | -16.4 | -15.2 | -15.7 | -15.8 |
| supply power, calibrated, LO on, mW (system) | at most 27 at tt | 21.5 | | | |
| tail headroom at the LO crossing, mV (headroom) | at least 50 | 213 | 105 | 81 | 320 |
| ladder cutoff, lowest line, GHz (lines) | at least 14 | 14.97 | 14.69 | 14.65 | 14.82 |
| section delay spread over the six taps, % (lines) | at most 5 | 0.85 | 4.09 | 2.63 | 3.60 |
| gain with the code held at the far temperature limit, dB (drift) | at least -2 | -1.37 | -1.90 | +0.53 | -1.29 |
| IIP3, dBm (iip3, stretch) | at least 0 | +3.1 | | | |
| SSB noise figure estimate at the reset code, 5 GHz, dB (nf, stretch) | at most 12 | 8.2 | 7.6 | 9.5 | 7.2 |

| mismatch run at tt on the extracted core (fixed seeds) | limit | result |
|---|---|---|
| code error, 20 samples (trim) | at most 2 LSB in every sample | 0 or 1 |
| sense chain offset after the null, referred to the replica gates, 30 samples (offset) | sigma at most 1 mV | 0.58 mV |
| the same before the null (offset) | sigma at most 5 mV | 3.11 mV |

The drawn core alone (signoff/lawmix_core.toml) has zero DRC errors and an LVS match, and its RF port S11 with the lumped spirals, the LO bias and the comparator is at most -15.2 dB over the four corners. Its three planted faults are caught: the comparator inputs swapped (calibration_code), one LO padding capacitor at half value (lines_delay) and a replica unit in the other half's place of the common centroid (lvs). At the two crossings of signoff/crossings.toml the calibrated 5 GHz gain is -0.25 dB (fast devices, 1.08 V, 105 C) and -0.17 dB (slow devices, 1.08 V, 105 C, low rppd), and the tail headroom is 134.5 and -7.3 mV. With iref at the ends of its tolerance (18 uA at ss_hot, 22 uA at ff_cold) the trim bench holds its code margin and code error in the same configuration since 65e560e (codes 17 and 9, `signoff sim signoff/crossings.toml trim`).

![Calibrated gain over the band](doc/band_gain.png)

The plot is drawn by scripts/plot_band.py (`make plots`) from the band runs of the same CI run, and doc/layout.png by scripts/plot_layout.py.

The run took 26.5 minutes on 8 cores, and the bench times it printed add up to 151 CPU-minutes (offset 52, band 29, trim 21, drift 13, lines 12, system 11 and the crossings' system 5), inside the project's aims of 30 minutes and 180 CPU-minutes. Gains at 4.5, 5.0, 6.0 and 7.5 GHz are read over 4 ns windows since that run, which read 0.01 to 0.02 dB below the 10 ns windows of the runs before (doc/results.md).

In that run lawmix.toml ended SIGNOFF OPEN with 23 of its 28 rows met, the five open rows those of parts not built then (the real-number model with its gm_ratio, the OpenROAD flow of the logic); lawmix_core.toml ended SIGNOFF PASS and crossings.toml SIGNOFF OPEN on the out-of-reach headroom.

The CI run on a clean clone of a3810e5 (2026-12-22, extracted core) followed the model, the flow, the logic's agreement checks and the replica resize. lawmix.toml and lawmix_core.toml both ended SIGNOFF PASS, and crossings.toml SIGNOFF OPEN on the same headroom case (-7.3 mV). Every corner calibrated to the code it had (11, 11, 15, 10) and the figures of the table above moved by at most 0.01 dB, except these: the model's 5 GHz gain minus the transistors' +0.20, +0.13, +0.30 and +0.20 dB (tt, ss_cold, ss_hot, ff_cold; row within 0.5 dB); gm_ratio 0.989, 0.993, 0.981 and 1.017; the model's lowest gain over the band -0.64, -0.77, -1.47 and +0.25 dB; the NF estimate at the calibrated code, worst of five RF points, 8.9, 8.2, 10.3 and 8.1 dB; S11 in operation at most -17.4, -15.4, -15.8 and -19.0 dB; offset sigma 0.60 mV after the null and 3.76 mV before (30 samples, the wider replica pair); flow 0 violations, setup slack 2.78 ns, hold slack 0.13 ns; all five planted faults caught. That run shared the machine with a 300-sample offset run, so its 62 minutes and 378 CPU-minutes of bench time are not a measure of the budget.

## Using it

The project needs ngspice 45, xschem, KLayout with its Python module, Magic and Netgen (for the extraction and LVS that `signoff` runs), Icarus Verilog, OpenROAD and Yosys with the OpenROAD flow scripts in $FLOW_HOME (for the logic's flow), Python 3 with numpy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off tool `signoff`. Only the last line SIGNOFF PASS of `signoff run` means signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make system` | netlists the schematics, draws and extracts the core, builds the logic for co-simulation, and runs the whole circuit from reset at the typical corner, printing the gain at the reset code and after calibration |
| `make test` | the project's own unit tests (measurement scripts, the logic's testbench), then `signoff run` on each configuration in signoff/ |

`make layout` draws the core into build/gds/lawmix_core.gds, and `make extract` writes Magic's capacitance extraction of it with the parallel fingers merged (build/extracted/lawmix_core_merged.spice), which every bench simulates. `make layout-rc` runs an RC extraction and prints the resistance budgets of the core (wiring from each RF tap to its gate fingers, IR drop to the tail and replica sources); it is not part of CI. `make blocks` runs the block-level design benches (replica sweep and offset, comparator, co-simulation smoke test) at the typical corner. Three targets make the datasheet's records outside CI: `make offset300` (300 mismatch samples of the offset bench, about 10 CPU-hours, JOBS cores at a time), `make model-records` (the gain model on fine grids, against LO power and against RF power, as CSV files under build/model_records) and `make datasheet-runs` (the gain into a 100 ohm load and the NF bracket, then the plots).

## Files

| path | contents |
|---|---|
| cells/*.sch, cells/*.sym | leaf schematics (mixer_cell, replica, bias_dac, strongarm, lo_bias) and the core (lawmix_core) |
| cells/spiral.spice | lumped spiral model |
| layout/lawmix_core.py | the drawn core (KLayout script); layout/extract.toml and layout/extract_rc.toml are the extraction set-ups of `make extract` and `make layout-rc` |
| top/ | hand-written top level: lawmix_analog.spice (core, spirals, LO bias, comparator), lawmix_cal.spice (logic in d_cosim), lawmix.spice |
| rtl/lawmix_cal.sv | calibration logic |
| flow/ | the logic through the stock OpenROAD flow (flow/run.sh, the `flow` bench) |
| model/lawmix_model.sv | real-number gain model (the `model` bench, scripts/model.py; unit tests in tests/model) |
| benches/ | ngspice decks |
| scripts/ | measurement scripts (tone amplitude, gain, IIP3, line taps, headroom, resistance budgets; the calibration benches), the finger merge of the extraction, plot generators |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | unit tests of the scripts, the logic's testbench, the planted faults (tests/faults) and the project's test inputs (tests/cases) |
| doc/ | datasheet, architecture, design review table, design failures, results of runs outside CI, plots |
