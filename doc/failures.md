# Design failures

Each entry is a failure met while building lawmix, with its cause and the fix that was taken. Figures name the run that showed them.

## Tail gm short of the plan at 100 um

A 100 um tail at 7.7 mA and Vds 0.45 V gives 45 mS at tt in a DC sweep of one sg13_lv_nmos (L 0.13 um), not the 60 mS the plan assumed, and its gate capacitance is about 1.3 fF/um, not 2.5. The plan's figures came from a hand estimate. The tail was first taken to 128 um (53 mS at 7.9 mA, 170 fF), and later to 192 um (next entry).

## Tail leaves saturation at ss_hot with the LO on

At 1.08 V and 105 C (slow devices) a 128 um tail under 100 um switches peaked at 43.5 mS near 10.5 mA with the LO on, below the 48 mS that calibration asks for there, because its drain fell to about 0.37 V and the device left saturation. The replica followed the tail faithfully, so the search would have run to code 31. The run was a transient of one tail and switch pair with the LO at 0.5 V peak per side and 25 ohm per IF side. With a 192 um tail and 150 um switches the same run reaches 48 mS at 6.6 mA with the drain at 0.51 V, so the cell was resized and the mirror ratio changed from 16 to 12 to keep the typical code mid-range.

## Replica cascode gate above the supply

The plan set the replica cascode gate so that the replica Vds equals the tail's mean Vds with the LO on. With the LO on the tail's mean Vds came out at 0.56 V (tt) to 0.70 V (ff_cold), and a cascode of 2 x switch / 8 would need its gate above vdd at every corner. The cascodes were widened and their gate set so that the gm the replica nulls matches the tail's LO-on gm instead, which is the quantity that matters for the gain.

## Mirror diode current above the plan

The mirror diode runs at Vds = Vgs (about 0.76 V at tt) while the tail sits at 0.45 to 0.55 V, so drain-induced barrier lowering gives the diode more current per unit of gate drive than the tail. The typical code therefore lands a few codes away from the plan's estimate. The range of N = 7 + code still leaves the code at least 2 from each rail at the listed corners.

## Line cutoff read from the transmission

The first lines bench took the cutoff as the -3 dB point of each side's transmission. With Q-8 spirals and the real ladder of two taps that point lies at 10.2 to 10.9 GHz on the RF and IF sides at every corner, far below the 14 GHz of the specification, even though the ladder's own cutoff 1/(pi sqrt(L C)) reads 14.4 to 15.1 GHz. The plan and the reference papers (Small-Area CMOS RF Distributed Mixer Using Multi-Port Inductors, Section II) use the ladder cutoff, so the row now takes that, from the in-place capacitance at each tap, and the -3 dB figure is printed beside it for information.

## LO line returned through a weak vlocm

The single-ended LO sides read a -3 dB point of 5.8 to 7.3 GHz because the LO terminations return to vlocm, which had only 2.7 pF of decoupling (59 ohm at 1 GHz). The vlocm decoupling was raised to about 20 pF.

## Replica short of the tail with narrow cascodes

With 48 um replica cascodes the calibrated LO-on gm came out 4.4% high at tt and 7.4% high at ff_cold. With the step on, the cascodes' limited gm let the two replica drains split by about 76 mV, and drain-induced barrier lowering in the short replica devices then took part of their current difference. A scan of cascode widths (48, 96 and 144 um) against the cascode gate (0.90 to 1.0 vdd) gave 96 um at 0.975 vdd as the best worst case.

## Steered current ratio drifts with corner

The measured k I_s / I_s is 12.02 at tt, 11.63 at ss_cold, 11.80 at ss_hot and 12.46 at ff_cold, because the k I_s mirror's drains sit one switch Vgs below vdd while its reference diode sits near 0.45 V. This sets most of the remaining gm spread between corners (+4.7% at ff_cold, -2.8% at ss_hot). It is not fixed yet: the fix is a mirror with matched or cascoded drain voltages.

## Reset code lost before the first clock edge

With rst_n held low from power-up and no clock, the co-simulated logic put code 0 on the DAC pins instead of 16 (a 50 ns check of the logic alone in d_cosim). Its registers reset on the falling edge of rst_n, and a reset that is low from the start gives no edge, so they stayed unknown and the bridges drove them low. The outputs are now forced to their reset values by the level of rst_n, and a reset synchroniser releases the state machine two rising edges after rst_n rises. The reset_hold bench keeps this case as a row.

## Uncalibrated window read 4 dB low

The first system runs took the reset-code window 10 ns after the start and read -3.4 to -4.0 dB at tt, where a fixed-code run reads about +1 dB. The operating point is solved with the logic's bridges at their initial value (code 0), so vrf, which reaches the tail gates through 30 kohm and 10 pF, was still far from the reset-code bias. The benches now hold reset for 1.6 us before the first window and before calibration.

## A tone window skipped by the step control

A calibrated window that starts 1.5 us into the run held a single time point: with no maximum step the transient strode across the whole 10 ns burst, and the IF amplitude read zero. A pulse source on a node of its own now puts a breakpoint every 2 ps inside each window, so the fine steps cost nothing outside them.

## Deck run twice

A deck with `.tran` on a card and `run` in its control block ran the whole transient twice in batch mode, which took a system run past 20 minutes. The analyses are now started from the control block alone. In the same decks `>` inside `let` was taken as an output redirect, so comparisons use `gt`.

## vbias off by 0.23 LSB at a decision (ss_hot)

After the 16 to 8 step of a search, vbias sat 0.23 LSB (ss_hot) and 0.21 LSB (ss_cold) from its settled value at the strobe 10 ns later, above the 0.2 LSB row. With 10 kohm to vrf it had been 0.24 LSB at tt, and 30 kohm took the vrf share out. The rest came from vpref: switching DAC units kicked the PMOS gate line by about 2.4 mV through their drains, and the one-unit vpref diode (28 uA, about 5 pF of unit gates) brought it back with a 25 ns time constant. The vpref diode now carries eight units at eight times the current. In a bench of the bias chain alone at ss_hot the error 10 ns after the step fell from 1.2 mV to 0.5 mV with four units and 0.16 mV with eight, and eight units cost 0.2 mA.

## Timestep too small in the offset ramp

The offset bench at ss_cold stopped the iref ramp of one mismatch sample with "timestep too small" at reltol 1e-3 (sample 8 on the netlists of the first build, sample 3 after the replica step changed). A waveform dump of the failing ramp showed the step growing from 5 ps to 0.17 ns through a comparator decision on 0.6 mV, 0.99 ns after the falling clock edge, where the Newton iteration failed and the step collapsed. The clock edges were already breakpoints. reltol 1e-4 mended that sample but failed another once the padding changed, while trtol 1 keeps the step short through every decision, so the ramp deck now runs with trtol 1. All 10 samples run (`signoff sim` of the offset bench at ss_cold, `--samples 10`, on the schematics).

## Timestep too small after cal_done

The system bench at fast devices, 105 C and 1.08 V stopped 71 ns after cal_done. After cal_done the step is off and the trim is nulled, so the comparator sees about 0.1 mV, and the bench kept clocking it for nine more cycles; the latch failed while resolving from that balance 1.6 ns after a falling edge (trtol 1 failed at the same moment, so the step control is not the cause). Those decisions serve nothing, since the logic holds its result and the port lets the clock stop once cal_done is high. The calibration deck and the system, band and iip3 benches now hold the clock high from cal_done on, which also made a calibration run about three times faster.

## Tail out of saturation at the slow hot crossing

Low rppd raises the gm target, so slow devices at 105 C and 1.08 V need 10.2 mA in the tail (code 28), with a saturation voltage of 285 mV. At the LO crossing each switch carries half of it with a Vgs of 0.72 V, so the tail drain sits at 277 mV and the tail of cell 2 leaves saturation. Raising vlocm helps but reaches only 49 mV with vlocm at the supply, and it costs the fast hot corner up to 0.44 dB of gain. This is not mended. A fix needs a lower switch Vgs or tail saturation voltage (wider devices, with the padding and the layout redone) or a vlocm that follows the tail current and the switch threshold.

## Gain short at the fast hot crossing

Fast devices at 105 C and 1.08 V calibrate to the target gm, but the switch pair passes 0.57 dB less of the tail's RF current to the IF than at tt, and the tail's gm with the LO on falls 0.23 dB further below its DC value. The gain falls further when vlocm rises and gains 0.13 dB when it drops 35 mV, which suggests that the low-threshold switches run into triode near the LO peaks. vlocm can't drop further without taking the hot headroom below its row, so this is not mended.

## Tone windows crossed in long steps

The gain benches claimed steps of at most 2 ps inside their tone windows from the edges of a periodic marker pulse, but ngspice 45 sets a pulse's breakpoints for its first period only, so later windows ran on the step control alone. The marker is now a 125 GHz d_osc gated by a PWL of a few corners, through a dac_bridge with 4 ps edges. Every event of a digital node is a breakpoint, so the step stays at 2.13 ps while the gate is high. The measurement scripts now refuse a window whose largest step exceeds the bench's stated 2.2 ps. A repeating PWL (`r=0`) also forces the steps, but it cannot be stopped between two windows.

## Time points merged by wrdata

With 1 ps steps the first band run at a forced step failed its own check with "time does not increase": wrdata prints 8 digits, so at 4 us two points 0.1 ps apart came out equal. The decks now `set numdgt=12`.

## Tap capacitance lost in a small difference

The first in-operation lines bench took each tap current as the difference of the currents through the spirals on either side, computed from the node voltages. At 0.5 GHz a spiral drops only about 0.4% of the tap voltage, so the IF taps read 386 and 477 fF, and a transient at reltol 1e-4 gave different figures again. The bench now places a 0 V probe between each tap and the core and reads the tap current directly (405 and 474 fF at tt, and 402 and 467 fF at reltol 1e-4 with twice the test current).

## Extracted benches six times slower

Magic's netlist of the drawn core holds one device a finger (1272 in all, 152 of them shorted dummies), and the system bench at tt ran for more than 20 minutes against 3.8 minutes on the schematic. scripts/merge_fingers.py merges each group of parallel fingers into one device with the summed width, finger count and junction areas and drops the shorted dummies, which leaves 170 devices; the system bench then ran in 3.9 minutes. The replica pair keeps its 24 fingers apart, because the kit's mismatch model draws L once an instance and not per unit of area, so one merged device would carry a larger L error than the drawn fingers. Sign-off's pex check accepts the merged netlist (it matches the schematic and keeps all of Magic's capacitance).

## RF taps light on the extracted core

With the padding trimmed on the schematic the extracted core read 352 and 351 fF on the RF taps at tt in operation, 73 fF low, although the RF tap wiring is only 34 fF. The drawn tail node carries far more capacitance than the schematic's 6 fF estimate, so the tail drain follows the RF less and the Miller charge on the tail gates falls. The IF taps read 473 and 435 fF with about 67 fF of route each. The pads were trimmed again on the extracted readings.

## CI over its time budget

On the drawn core CI took 36 to 41 minutes on 8 cores and its bench times added up to 213 to 256 CPU-minutes, over the aims of 30 minutes and 180 CPU-minutes. Most of it was work that bought no accuracy: the offset ramp spent 40 cycles on a fixed 18% span of iref of which about a fifth held the trip points, every code sweep ran 64 separate .op that each stepped gmin from scratch (39 s of a trim run, 53 s of a lines run), and the gain bursts at 4.5, 5.0, 6.0 and 7.5 GHz held 10 ns windows where 4 ns already hold whole cycles of every tone. The offset bench now reads the replica error against iref by .op and ramps 16 cycles about its zero; the code sweeps are one dc sweep of a voltage that B sources decode into the code pins, with the code read back at every point; and those four bursts are 6 ns. The 3.1 and 8.7 GHz bursts keep 10 ns windows, since 2.6 and 8.2 GHz complete whole cycles only in multiples of 10 ns. The CI run of 65e560e then took 26.5 minutes and 151 CPU-minutes of bench time.

## Tail gm above its target with the LO on

The first model bench read the tail gm with the LO on at the calibrated code 3 to 7% above 8 k / R_s (1.038 at tt, 1.067 at ff_cold, where the project allows 5%), although the code lands just below the replica's crossing. With the LO on, the tail's mean gm is 4 to 10% above eight times the replica's DC gm at the same vbias (the replica sweep at tt showed 5% on DC gm alone). A first fix made the pair 4% wider than an eighth of the tail (6.24 um units) and R_s 3.9% shorter, to keep the calibrated gm where it was. The ratio then read 0.999 at tt and 1.028 at ff_cold, but ss_cold fell from code 11 to 10 (0.24 dB less gain), because its replica error at code 11 had been only +0.17 mV of a 4.6 mV step, and the temperature_drift row at ss_cold has 0.1 dB of margin. R_s was then made 4.9% shorter and I_s 4.9% larger: every corner calibrates to its former code (11, 11, 15 and 10), the 5 GHz gains and the held-code gain at ss_cold read as before (0.603, 0.711, 0.017 and 1.162 dB, and -1.897 dB), gm_ratio reads 0.989, 0.993, 0.981 and 1.017, and the step is 99.9 mV at tt (scratch runs of the model, drift and replica_sweep benches on a copy of the tree with these sizes).

## Timestep too small in one calibration of 300

The 300-sample offset run at tt (`make offset300` on the design of 962d550) lost sample 286: its calibration transient stopped at 1.97 us, on a falling clock edge in the middle of the code search, with "timestep too small". The same deck stopped at the same moment at reltol 2e-3 with trtol 1, and ran through at reltol 1e-3 and at 1e-4 with code 11 both times (the stored deck of that sample run in ngspice at each tolerance). A tighter tolerance for every calibration deck would cost about 18% of their time, so the calibration deck is now repeated once at reltol 1e-3 when its step stalls, and the trim, offset and drift benches print calibration_retried. A second stall still fails the run. Sample 286 was run again with that retry (code 11, trim -2, offset -0.15 mV), and the other 299 samples, which never stalled, are unchanged by it.
