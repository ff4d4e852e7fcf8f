# lawmix

lawmix is a two-cell distributed downconversion mixer for RF 3.1 to 8.7 GHz on IHP SG13G2, delivered as hard IP for the receive path of a multiband ultra-wideband radio. The LO sits 0.5 GHz below the RF and the IF is 0.5 GHz. At start-up the IP trims its own tail bias, so that the tail transconductance becomes a fixed ratio of rppd conductances and the conversion gain follows the line terminations rather than the process.

## How it works

Each cell is an sg13_lv_nmos tail under an NMOS switch pair. The tail gates tap a 50 ohm single-ended RF line, the switch gates tap a 100 ohm differential LO line, and the switch drains tap a 100 ohm differential IF line. All three lines are LC ladders of half, full and half sections (1.06 nH, 424 fF per tap and side), so their section delays are equal and the IF currents of the two cells add in phase at the IF output (beta_IF = beta_RF - beta_LO, as in Design and Analysis of an Ultrawide-Band Distributed CMOS Mixer, Section II). The spirals are lumped models with a Q of 8 outside the drawn core, the terminations are rppd, and cap_cmim padding tops every tap up to 424 fF.

```
 rf_in -||- rf_a -L/2- rf_1 -L- rf_2 -L/2- rf_b -- 50 -- vrf (10 pF) -- 30k -- vbias
                        |tail 1   |tail 2
 lo_p/n -||- lo_a -L/2- lo_1 -L- lo_2 -L/2- lo_b -- 50 -- vlocm (0.92 vdd, 24 pF)
                        |switches |switches
 vdd -- 50 -- if_a -L/2- if_1 -L- if_2 -L/2- if_p/n -- 50 -- vdd

 iref -> bias_dac (7 + code units of 28 uA) -> mirror diode (tail/12) -> vbias
 vbias +/- 56 mV -> replica (tail/8 pair, chop, step, trim) -> strongarm -> lawmix_cal
 clk, rst_n -> lawmix_cal -> code[4:0], trim[4:0], chop, step_on -> cal_done, cal_error
```

The replica is an eighth-scale copy of one tail as two devices whose gates sit a step apart around vbias. The step is a current through a centre-tapped rppd R_s, and a copy k I_s of that current is steered into one replica drain. The drain difference crosses zero where the replica gm equals k / R_s, so the search sets gm_tail = 8 k / R_s, a ratio of rppd values like the terminations. The comparator is a StrongARM latch clocked on the falling edge of clk, whose SR latch holds the decision for the logic at the next rising edge.

lawmix_cal (SystemVerilog) first nulls the sense chain with the step off (a sign decision and a 4-bit trim search), then searches the 5-bit code with the step on, nulls again at the code it found, and searches the code once in each chop state. It loads the rounded mean of the two chop codes and raises cal_done on the 36th rising clock edge after reset is released (the first two of them pass through the reset synchroniser). The second null is there because the trim is a fixed current while the pair's offset current scales with gm. cal_error is raised with cal_done when the final trim or either chop code ends at a rail, which also catches a missing iref.

The core (both cells with their terminations and padding, the DC blocks, the vrf network, the replica and bias_dac) is drawn by layout/lawmix_core.py, one KLayout script that places IHP's SG13_dev PCells and draws every wire. It reads every device size from the xschem netlists, so a size changed in a schematic reaches the layout and LVS compares the two. The replica sits between the two tails with its pair units in an ABBA/BAAB common centroid, the DAC units form a common-centroid array with the vpref diode in its middle, all rppd strips share one unit width, and the LO and IF halves of each cell are mirror images. The taps are pins on the core's edge in line order, so that the three rows of lumped spirals sit outside it. The padding is trimmed on the tap capacitance read in operation on the extracted core.

![Drawn core](doc/layout.png)

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply for analog and logic |
| rf_in | in | 50 ohm single-ended, -20 dBm nominal, AC-coupled on chip (10 pF) |
| lo_p, lo_n | in | 100 ohm differential, 7 dBm, AC-coupled on chip (10 pF each) |
| if_p, if_n | out | IF line output. The line is terminated on chip at both ends (50 ohm per side to vdd at each end), so the port is a source of about 50 ohm differential at about vdd - 0.2 V. It must drive a high-impedance input of at most 150 fF per side with no DC load. A 100 ohm differential load would cost about 3.5 dB of gain (a hand estimate, not simulated). |
| iref | in | 20 uA within 10%, flowing into the IP from the chip's bias generator |
| clk | in | 50 MHz calibration clock. It may stop once cal_done is high, and the code then holds. |
| rst_n | in | Low holds the code at 16, the trim at 0 and cal_done and cal_error low, with or without a clock. Its release may be asynchronous: a synchroniser starts calibration two rising clock edges later. |
| cal_done | out | High once the calibrated code is loaded |
| cal_error | out | High with cal_done when the trim or a chop code ended at a rail |

Keep the LO and RF quiet from reset release until cal_done and a further 1.5 us, while vrf and the tail gates settle through the 30 kohm feed (five time constants).

## Results

All figures below come from the CI run (`bash .ci/run`, which runs `signoff run signoff/lawmix.toml`) on a clean clone of commit d56efe9 on 2026-12-21, on the schematics with estimated wire loads. No layout exists yet, so none of them is an extracted figure. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives worst case), ss_hot (1.08 V, 105 C, passives worst case) and ff_cold (1.32 V, -40 C, passives best case).

| figure | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| calibrated gain at RF 5 GHz, dB (system) | -0.5 to 1.5 | +0.44 | +0.39 | -0.12 | +0.96 |
| lowest calibrated gain of the five RF points, dB (band) | at least -2 | -0.14 | -0.32 | -0.83 | +0.46 |
| gain ripple over the five points, dB (band) | at most 3 | 1.11 | 1.64 | 1.40 | 0.80 |
| gain at the reset code 16, dB (system, stretch) | -0.5 to 1.5 | +0.93 | +1.00 | -0.39 | +1.75 |
| calibrated code (trim) | | 11 | 10 | 15 | 10 |
| code error against the replica's own best code, LSB (trim) | at most 2 | 1 | 1 | 1 | 1 |
| clock cycles from reset release to cal_done (trim) | at most 40 | 36 | 36 | 36 | 36 |
| vbias at a decision, LSB from settled (trim) | at most 0.2 | 0.05 | 0.04 | 0.06 | 0.05 |
| RF port S11, dB (s11) | at most -7 | -17.0 | -15.5 | -16.8 | -16.5 |
| supply power, calibrated, LO on, mW (system) | at most 27 at tt | 21.8 | | | |
| tail headroom at the LO crossing, mV (system) | at least 50 | 219 | 118 | 88 | 326 |
| ladder cutoff, lowest side, GHz (lines) | at least 14 | 14.99 | 14.59 | 14.66 | 14.91 |
| section delay spread, % (lines) | at most 5 | 0.04 | 1.08 | 2.76 | 2.87 |
| gain with the code held at the far temperature limit, dB (drift) | at least -2 | -1.07 | -1.77 | +0.70 | -1.19 |
| SSB noise figure, estimate from .noise, dB (nf, stretch) | at most 12 | 8.4 | 7.8 | 9.7 | 7.4 |
| IIP3, dBm (iip3, stretch) | at least 0 | +4.0 | | | |

| mismatch run at tt (fixed seeds) | limit | result |
|---|---|---|
| code error, 20 samples (trim) | at most 2 LSB in every sample | 0 or 1 |
| sense chain offset after the null, referred to the replica gates, 30 samples (offset) | sigma at most 1 mV | 0.67 mV |
| the same before the null (offset) | sigma at most 5 mV | 4.59 mV |

![Calibrated gain over the band](doc/band_gain.png)

The plot is drawn by scripts/plot_band.py (`make plots`) from the band runs of the same CI run. The CI run took 20 minutes on 8 cores (about 150 CPU-minutes, most of it the 30 offset and 20 trim mismatch samples); its log lists the time of every bench run.

The run ended SIGNOFF OPEN. Every binding row that was measured is met. The stretch row of the reset-code gain misses at ff_cold (+1.75 dB against +1.5 dB), which is the spread that calibration removes. The rows still open are those of parts not built yet (the real-number model and its gm_ratio, the OpenROAD flow of the logic), listed with the drawn core and the planted faults in signoff/pending. Runs outside CI (crossings, the held code across temperature, the block benches) are in doc/results.md, and the design failures met on the way in doc/failures.md.

## Using it

The project needs ngspice 45, xschem, KLayout with its Python module, Magic and Netgen (for the extraction and LVS that `signoff` runs), Icarus Verilog, Python 3 with numpy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off tool `signoff`. Only the last line SIGNOFF PASS of `signoff run` means signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make system` | netlists the schematics, draws and extracts the core, builds the logic for co-simulation, and runs the whole circuit from reset at the typical corner, printing the gain at the reset code and after calibration |
| `make test` | the project's own unit tests (measurement scripts, the logic's testbench), then `signoff run` on each configuration in signoff/ |

`make layout` draws the core into build/gds/lawmix_core.gds, and `make extract` writes Magic's capacitance extraction of it with the parallel fingers merged (build/extracted/lawmix_core_merged.spice), which every bench simulates. `make layout-rc` runs an RC extraction and prints the resistance budgets of the core (wiring from each RF tap to its gate fingers, IR drop to the tail and replica sources); it is not part of CI. `make blocks` runs the block-level design benches (replica sweep and offset, comparator, co-simulation smoke test) at the typical corner.

## Files

| path | contents |
|---|---|
| cells/*.sch, cells/*.sym | leaf schematics (mixer_cell, replica, bias_dac, strongarm, lo_bias) and the core (lawmix_core) |
| cells/spiral.spice | lumped spiral model |
| layout/lawmix_core.py | the drawn core (KLayout script); layout/extract.toml and layout/extract_rc.toml are the extraction set-ups of `make extract` and `make layout-rc` |
| top/ | hand-written top level: lawmix_analog.spice (core, spirals, LO bias, comparator), lawmix_cal.spice (logic in d_cosim), lawmix.spice |
| rtl/lawmix_cal.sv | calibration logic |
| benches/ | ngspice decks |
| scripts/ | measurement scripts (tone amplitude, gain, IIP3, line taps, headroom, resistance budgets; the calibration benches), the finger merge of the extraction, plot generators |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | unit tests of the scripts, the logic's testbench, the planted faults (tests/faults) and the project's test inputs (tests/cases) |
| doc/ | design review table, design failures, results of runs outside CI |
