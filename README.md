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

lawmix_cal (SystemVerilog) first nulls the sense chain with the step off (a sign decision and a 4-bit trim search), then searches the 5-bit code with the step on, nulls again at the code it found, and searches the code once in each chop state. It loads the rounded mean of the two chop codes and raises cal_done on the 36th rising clock edge after reset is released (the first two of them pass through the reset synchroniser). The second null is there because the trim is a fixed current while the pair's offset current scales with gm. cal_error is raised with cal_done when a result ends at a rail, or when the searches disagree more than a working sense chain lets them: the two chop codes more than 3 apart, the coarse code more than 3 from the chop 0 code, the two trims more than 4 LSB apart, or a repeat of a search's first decision that contradicts a result at least 3 codes (or trim LSB) from where the search started. A missing iref leaves every decision to noise, and the logic then raises cal_error in all 400 random-comparator calibrations of its testbench (3 of 8000 with the comparator seeds 101 to 120 pass, doc/datasheet.md).

The core (both cells with their terminations and padding, the DC blocks, the vrf network, the replica and bias_dac) is drawn by layout/lawmix_core.py, one KLayout script that places IHP's SG13_dev PCells and draws every wire. It reads every device size from the xschem netlists, so a size changed in a schematic reaches the layout and LVS compares the two. The replica sits between the two tails with its pair units in an ABBA/BAAB common centroid, the DAC units form a common-centroid array with the vpref diode in its middle, all rppd strips share one unit width, and the LO and IF halves of each cell are mirror images. The taps are pins on the core's edge in line order, so that the three rows of lumped spirals sit outside it. The padding is trimmed on the tap capacitance read in operation on the extracted core.

![Drawn core](doc/layout.png)

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply for analog and logic |
| rf_in | in | 50 ohm single-ended, -20 dBm nominal, AC-coupled on chip (10 pF) |
| lo_p, lo_n | in | 100 ohm differential, 7 dBm, AC-coupled on chip (10 pF each) |
| if_p, if_n | out | IF line output. The line is terminated on chip at both ends (50 ohm per side to vdd at each end), so the port is a source of about 50 ohm differential at about vdd - 0.2 V. It must drive a high-impedance input of at most 150 fF per side with no DC load. A 100 ohm differential load costs 3.2 to 3.7 dB of gain over the corners (doc/datasheet.md). |
| iref | in | 20 uA within 10% at start-up, flowing into the IP from the chip's bias generator, then held at its start-up value over temperature and supply. The code is held after cal_done, so the tail current follows iref. |
| clk | in | 50 MHz calibration clock. It may stop once cal_done is high, and the code then holds. |
| rst_n | in | Low holds the code at 16, the trim at 0 and cal_done and cal_error low, with or without a clock. Its release may be asynchronous: a synchroniser starts calibration two rising clock edges later. |
| cal_done | out | High once the calibrated code is loaded |
| cal_error | out | High with cal_done when a result ended at a rail or the searches disagreed (a missing iref, a broken sense chain) |

Keep the LO and RF quiet from reset release until cal_done and a further 1.5 us, while vrf and the tail gates settle through the 30 kohm feed (five time constants).

## Results

The CI run (`bash .ci/run`) on a clean clone of commit 231f7d5 on 2026-12-22 met all 32 rows of signoff/lawmix.toml at the four corners, and signoff/lawmix_core.toml ended SIGNOFF PASS. lawmix.toml itself ended SIGNOFF FAIL in that run because the patch of the planted fault steered_half no longer applied to the redrawn replica schematic. The patch was remade in the next commit. crossings.toml ended SIGNOFF OPEN on the one row that three recorded attempts show out of reach (tail headroom -7.3 mV at slow devices, 105 C, 1.08 V and low rppd, limit 50 mV). Every bench simulated the drawn core extracted with capacitance only. The datasheet (doc/datasheet.md) gives every figure of the run with its source, and the records made outside CI.

| figure (extracted core unless marked) | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| calibrated code | | 11 | 11 | 15 | 10 |
| calibrated gain at RF 5 GHz, dB | -0.5 to 1.5 | +0.60 | +0.71 | +0.02 | +1.16 |
| lowest calibrated gain of the five RF points, dB | at least -2 | -0.41 | -0.36 | -1.06 | +0.25 |
| gain ripple over the five points, dB | at most 3 | 1.45 | 1.90 | 1.72 | 1.09 |
| RF port S11 with the LO off, dB | at most -7 | -16.4 | -15.2 | -15.7 | -15.8 |
| supply power, mW | at most 27 at tt | 21.65 | 15.74 | 19.12 | 26.37 |
| model gain at 5 GHz minus the transistors', dB (model) | -0.5 to 0.5 | +0.20 | +0.13 | +0.30 | +0.20 |
| SSB noise figure estimate, worst of five RF points, dB (stretch) | at most 12 | 8.9 | 8.2 | 10.3 | 8.1 |

The sense chain offset after the null is 0.60 mV sigma over 30 samples in that run and 0.64 mV over the 300 samples of `make offset300` (extracted core, netlists of 962d550). In the same run the logic passes its 751-case testbench, and its OpenROAD flow closes with no violation, 2.78 ns of setup slack and 0.13 ns of hold slack at the slow and fast corners. Its planted faults were caught in that run, the lawmix_core fault and three of lawmix.toml. The fourth, steered_half, with its remade patch drives the model's lowest gain at tt to -6.40 dB against the -2 dB of model_band (`signoff sim signoff/lawmix.toml model --corner tt` on a patched copy of 06d9bc0). The CI run on a clean clone of 06d9bc0, which changed documents and that patch only, exited 0 after 989 s: lawmix.toml and lawmix_core.toml ended SIGNOFF PASS with all five planted faults caught, and crossings.toml SIGNOFF OPEN on the same headroom row.

![Calibrated gain over the band](doc/band_gain.png)

The plot is drawn by scripts/plot_band.py (`make plots`) from the band runs of the same CI run, and doc/layout.png by scripts/plot_layout.py.

The run took 16.2 minutes on 8 cores (972 s from the unit tests to the last verdict), and the bench times it printed add up to 86 CPU-minutes (offset 27, band 13, trim 13, system 7, drift 6, model 6, lines 6, flow 3, iip3 2, headroom 2), inside the project's aims of 30 minutes and 180 CPU-minutes. The same benches took about twice as long on the machine of the earlier runs (31 minutes and 173 CPU-minutes for the run of 962d550, doc/results.md).

## Using it

The project needs ngspice 45, xschem, KLayout with its Python module, Magic and Netgen (for the extraction and LVS that `signoff` runs), Icarus Verilog, OpenROAD and Yosys with the OpenROAD flow scripts in $FLOW_HOME (for the logic's flow), Python 3 with numpy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off tool `signoff`. Only the last line SIGNOFF PASS of `signoff run` means signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make system` | netlists the schematics, draws and extracts the core, builds the logic for co-simulation, and runs the whole circuit from reset at the typical corner, printing the gain at the reset code and after calibration |
| `make test` | the project's own unit tests (measurement scripts, the logic's testbench), then `signoff run` on each configuration in signoff/ |

`make layout` draws the core into build/gds/lawmix_core.gds, and `make extract` writes Magic's capacitance extraction of it with the parallel fingers merged (build/extracted/lawmix_core_merged.spice), which every bench simulates. `make layout-rc` runs an RC extraction and prints the resistance budgets of the core (wiring from each RF tap to its gate fingers, IR drop to the tail and replica sources); it is not part of CI. `make blocks` runs the block-level design benches (replica sweep and offset, comparator, co-simulation smoke test) at the typical corner. Three targets make the datasheet's records outside CI: `make offset300` (300 mismatch samples of the offset bench, 4.4 CPU-hours in the run of 962d550, JOBS cores at a time), `make model-records` (the gain model on fine grids, against LO power and against RF power, as CSV files under build/model_records) and `make datasheet-runs` (the gain into a 100 ohm load and the NF bracket, then the plots).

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
