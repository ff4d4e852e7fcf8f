# lawmix

lawmix is a two-cell distributed downconversion mixer for RF 3.1 to 8.7 GHz on IHP SG13G2, delivered as hard IP for the receive path of a multiband ultra-wideband radio. The LO sits 0.5 GHz below the RF and the IF is 0.5 GHz. At start-up the IP trims its own tail bias, so that the tail transconductance becomes a fixed ratio of rppd conductances and the conversion gain follows the line terminations rather than the process.

## How it works

Each cell is an sg13_lv_nmos tail under an NMOS switch pair. The tail gates tap a 50 ohm single-ended RF line, the switch gates tap a 100 ohm differential LO line, and the switch drains tap a 100 ohm differential IF line. All three lines are LC ladders of half, full and half sections (1.06 nH, 424 fF per tap and side), so their section delays are equal and the IF currents of the two cells add in phase at the IF output (beta_IF = beta_RF - beta_LO, as in Design and Analysis of an Ultrawide-Band Distributed CMOS Mixer, Section II). The spirals are lumped models with a Q of 8 outside the drawn core, the terminations are rppd, and cap_cmim padding tops every tap up to 424 fF.

```
 rf_in -||- rf_a -L/2- rf_1 -L- rf_2 -L/2- rf_b -- 50 -- vrf (10 pF) -- 10k -- vbias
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

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply for analog and logic |
| rf_in | in | 50 ohm single-ended, -20 dBm nominal, AC-coupled on chip (10 pF) |
| lo_p, lo_n | in | 100 ohm differential, 7 dBm, AC-coupled on chip (10 pF each) |
| if_p, if_n | out | IF line output. The line is terminated on chip at both ends (50 ohm per side to vdd at each end), so the port is a source of about 50 ohm differential at about vdd - 0.2 V. It must drive a high-impedance input of at most 150 fF per side with no DC load. A 100 ohm differential load would cost about 3.5 dB of gain. |
| iref | in | 20 uA within 10%, flowing into the IP from the chip's bias generator |
| clk | in | 50 MHz calibration clock. It may stop once cal_done is high, and the code then holds. |
| rst_n | in | Low holds the code at 16, the trim at 0 and cal_done and cal_error low, with or without a clock. Its release may be asynchronous: a synchroniser starts calibration two rising clock edges later. |
| cal_done | out | High once the calibrated code is loaded |
| cal_error | out | High with cal_done when the trim or a chop code ended at a rail |

Keep the LO and RF quiet from reset release until cal_done and a further 1.5 us, while vrf and the tail gates settle through the 10 kohm feed.

## Results

RESULTS_TABLE

## Using it

The project needs ngspice 45, xschem, Icarus Verilog, Python 3 with numpy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off tool `signoff`. Only the last line SIGNOFF PASS of `signoff run` means signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make system` | netlists the schematics, builds the logic for co-simulation, and runs the whole circuit from reset at the typical corner, printing the gain at the reset code and after calibration |
| `make test` | the project's own unit tests (measurement scripts, the logic's testbench), then `signoff run` on each configuration in signoff/ |

`make blocks` runs the block-level design benches (replica sweep and offset, comparator, co-simulation smoke test) at the typical corner.

## Files

| path | contents |
|---|---|
| cells/*.sch, cells/*.sym | leaf schematics (mixer_cell, replica, bias_dac, strongarm, lo_bias) and the core (lawmix_core) |
| cells/spiral.spice | lumped spiral model |
| top/ | hand-written top level: lawmix_analog.spice (core, spirals, LO bias, comparator), lawmix_cal.spice (logic in d_cosim), lawmix.spice |
| rtl/lawmix_cal.sv | calibration logic |
| benches/ | ngspice decks |
| scripts/ | measurement scripts (tone amplitude, gain, IIP3; the calibration benches) |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | unit tests of the measurement scripts and the logic's testbench |
| doc/ | design review table, design failures, results of runs outside CI |
