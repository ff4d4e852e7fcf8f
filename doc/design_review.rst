Design review
=============

The plan was reviewed twice before and during the first build by reviewers who saw only the
specification and the plan. Each finding is kept here with its failing case, its severity, the
fix taken and the test or run that covers it. A finding whose cover is not built yet says so and
names the part of the work that will cover it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The printed gain formula (n gm / pi)^2 Z_RF Z_IF gives +8.6 dB for two cells at 60 mS. The
       per-side IF current of a cell is gm V / (2 pi), so the lossless figure is +2.6 dB, and a
       model coded from the printed formula would be 6 dB high.
     - high
     - G = (n gm p11 / 4)^2 Z_RF Z_IF,diff with p11 = 2/pi. The tail was not resized to fit the
       misprint.
     - function_typical on the system bench at tt. The model's unit test with the known answer
       (60 mS, n = 2, lossless lines, +2.61 dB) is not covered yet: it comes with the real-number
       model.
   * - R2
     - Gain taken as power in the rppd far termination follows 1/R_sheet after calibration
       (-0.38 dB at ss_cold, +0.48 dB at ff_cold), half of the 1 dB window.
     - medium
     - Gain is the IF voltage referred to the nominal 100 ohm, computed once in
       ``scripts/measure.py``.
     - ``tests/test_measure.py`` (a known level gives 0 dB and twice it +6.02 dB);
       gain_5ghz_calibrated at ss_hot and ff_cold on the system bench.
   * - R3
     - At the LO crossing the tail drain sat at 0.10 to 0.24 V at ss_hot after calibration, so the
       tail and replica left saturation and calibration over-biased or ran to code 31.
     - high
     - Wider switches, vlocm at 0.9 vdd and replica cascodes gated from a tap. The first build found
       the same fault again with a 128 um tail under 100 um switches (see doc/failures.md), so the
       cell is now 192 um under 150 um switches, and the cascode gate is set for equal gm rather
       than equal Vds.
     - The headroom row (system, every corner), the trim bench's monotonic figure. The gm_ratio row
       waits for the model bench.
   * - R4
     - The eighth-scale replica pair alone has 4.3 to 5.2 mV of offset sigma, and chopping alone
       made the 1 mV offset row unverifiable.
     - high
     - An offset null with the step off and a signed 5-bit trim before the searches; offset defined
       as half the difference of the chain's trip points in the two chop states, with the raw offset
       printed beside it.
     - sense_offset and raw_offset (offset bench, 30 samples). The 300-sample run for the datasheet
       has not been run yet.
   * - R5
     - The mean of the two chop codes drifts by 3 r^2 of the code; with 5.2 mV of raw offset a
       20-sample run misses 2 LSB in 3 to 13% of draws.
     - high
     - The null brings the residual to about 0.01 LSB of drift.
     - calibration_code_mismatch (trim bench, 20 samples); the rounding of the mean in
       ``tests/rtl/lawmix_cal_tb.sv``.
   * - R6
     - The 10 pF RF DC block charged through the termination, so vbias settled in 4.8 to 6.5 ns and
       a strobe 10 ns after a code change left a 2 to 3 LSB error.
     - medium
     - The RF termination returns to its own node vrf, decoupled and fed from vbias through about
       10 kohm.
     - The settle row on the trim bench (every corner).
   * - R7
     - The DAC's 0.5 to 1.47 span left about 1.3 codes at ss_cold and none for iref spread; a
       missing iref still raised cal_done.
     - medium
     - A wider DAC range, iref within 10% as a port requirement, and cal_error when the trim or a
       code ends at a rail.
     - code_margin on the trim bench; crossings with iref at 16, 18, 22 and 24 uA recorded in
       doc/results.md; the cal_error cases of ``tests/rtl/lawmix_cal_tb.sv``.
   * - R8
     - The planted LO padding fault moved band by at most 0.23 dB and the model not at all.
     - high
     - The fault is aimed at the lines delay row, which drives every side single-ended.
     - The lines bench's delay row. The planted fault itself is not built yet.
   * - R9
     - A 10 ns window holds 50.5 cycles of 5.05 GHz, so the 0.55 GHz IF tone leaks into the IM3 bin.
     - medium
     - A 20 ns window.
     - ``tests/test_measure.py``: a synthetic two-tone signal of known IM3 ratio in both orders, and
       the refusal of a 10 ns window for the 0.55 GHz tone.
   * - R10
     - The CPU estimate left out fault reruns, the core's checks and the single maximum step of the
       transient.
     - medium
     - Calibration runs with the tones off and no maximum step; fine steps only inside the tone
       windows.
     - Per-bench times in the CI log (``scripts/bench_times.py``). The system bench rerun at a
       0.5 ps step inside the windows (recorded in doc/results.md) moved the gain by 0.0015 dB; the
       band bench has not been rerun that way.
   * - R11
     - With Q peaking at 8 near 5.5 GHz, the spiral model gives Q of 6.8 at 3.1 GHz.
     - low
     - Peak placed at 5.2 GHz.
     - The spiral_quality row (spiral_q bench).

Second review
-------------

A second reading of the plan and the specification gave four more cases. Each was checked by the
shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The code is frozen after start-up, so a slow part calibrated cold and then warmed to 105 C
       keeps too little tail current and its gain may fall below -2 dB.
     - medium
     - None beyond the resized cell so far. On the 192 um tail the held cold code costs about 0.7 dB
       at 5 GHz when hot (doc/results.md). A reference current with a temperature slope that holds
       gm at a fixed code is the fix if a corner misses.
     - The temperature_drift row (drift bench, every corner): calibration at the corner, gain at
       5.0 and 8.7 GHz with the code held at the far temperature limit.
   * - S2
     - The DAC range ran out when rppd spread opposes the devices or iref is 10% off (slow and hot
       with low rppd needs about 1.86 of the typical current).
     - medium
     - N = 7 + code units of 28 uA (0.4 to 2.2 of typical) and a tail/12 mirror diode.
     - code_margin at every corner; the replica sweep at the crossings with iref at 18 and 22 uA
       and with crossed passives, recorded in doc/results.md.
   * - S3
     - The IF port was listed as 100 ohm, but the gain holds only without a 100 ohm load, because
       the line is already terminated on chip at both ends.
     - medium
     - The port table states that the IF output is about 50 ohm differential, terminated on chip,
       for a high-impedance load of at most 150 fF per side with no DC load.
     - Every gain bench loads the IF with 150 fF per side and nothing else.
   * - S4
     - The offset null taken at code 16 over- or under-corrects at the calibrated code, because the
       trim is a fixed current while the pair's offset current scales with gm.
     - high
     - A second null at the coarse code found by a first search, then both chop searches (36
       cycles).
     - The offset bench measures at the calibrated code and trim (sense_offset, 30 samples at tt);
       the logic testbench checks the sequence. The mismatch run at ss_cold (sigma 0.94 mV over 9 of
       10 samples, one stopped by the simulator) is recorded in doc/results.md and listed.

Review of the plan as built
---------------------------

The first build changed the cell sizes, the DAC range, the cascode rule, the vrf feed and the
calibration sequence, so the plan as built (doc/architecture.md) was reviewed again by a reviewer
who saw only the specification and that page, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Gain and S11 are judged on schematics, and the drawn core, its DRC and LVS do not exist.
       The worst-corner ladder cutoff of 14.6 GHz allows only about 37 fF of extracted wiring on
       an RF tap.
     - high
     - None yet: the drawn core, its analog configuration and the extracted benches are the next
       step of the work.
     - Not covered yet; listed in signoff/pending as drawn-core. Every figure is marked as a
       schematic figure.
   * - B2
     - No bench produces the model's agreement, and the flow rows of the logic are missing.
     - medium
     - None yet: the real-number model and the OpenROAD flow script come with the model step.
     - Not covered yet; model_agreement, gm_ratio and the three flow rows are listed in
       signoff/pending.
   * - B3
     - With slow devices at 105 C, 1.08 V and low rppd the gm target rises to about 58 mS, the
       tail needs about 8.6 mA and the headroom at the LO crossing falls to 40 to 60 mV.
     - medium
     - Runs at the crossed corners (recorded in doc/results.md).
     - The system bench at ss_hot with low rppd and the replica sweep at the crossings, recorded
       in doc/results.md.
   * - B4
     - Driving one side of the LO or IF line alone excites both modes, so the switch capacitance to
       the common source is partly bootstrapped and the measured LO tap reads about 11% low.
     - medium
     - Still open. The row keeps single-ended drive, which the planted padding fault needs.
       A differential-mode reading of the LO and IF taps is to be added to the lines bench and
       the padding checked against it.
     - Not covered yet; listed in signoff/pending (lines-differential).
   * - B5
     - A StrongARM fed straight into a NOR latch sees both inputs high at every reset, and the
       logic reads the decision at that same edge.
     - medium
     - Already handled: equal inverters sit between the StrongARM outputs and the NOR latch, so the
       latch holds through the reset phase.
     - The strongarm bench (delay and trip point) and the trim bench at every corner.
   * - B6
     - An asynchronous reset release without a synchroniser lands in the recovery window in about
       0.5% of start-ups.
     - medium
     - A two-flop reset synchroniser; its two cycles replace the first settle, so the count stays
       at 36.
     - The logic testbench (reset in mid-search, cycle count) and calibration_cycles.
   * - B7
     - The CPU time of the benches is about two hours serially over four corners.
     - medium
     - Parallel unit devices merged (264 to 184 transistors), reltol 1e-3 with forced fine steps
       only inside tone windows, the clock stopped after calibration in the gain benches.
     - Per-bench times in the CI log.
   * - B8
     - The band bench stated no wait after cal_done, so vrf could still drift through the bursts.
     - low
     - Already handled: the bursts start 1.68 us after cal_done (now stated in the plan).
     - The band bench.
   * - B9
     - The uncalibrated gain and IIP3 were taken at the reset code, which carries 28% more
       current than the typical calibrated code.
     - low
     - IIP3 is now taken after calibration. The uncalibrated gain stays at the reset code, which
       is what the specification's row names.
     - The iip3 and system benches.
   * - B10
     - The plan gave 28 uA units while its other currents implied 32 uA.
     - low
     - The plan now states the nominal 28 uA and the measured 32 uA at tt, and that only ratios of
       the one unit reference matter.
     - The replica sweep.

Review of the first build
-------------------------

After the first build the circuit, benches and logic were read as a designer reads them, with a
few probe runs at tt on a scratch copy and the logic run alone in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The 2 ps steps claimed inside the tone windows were not forced: ngspice sets breakpoints
       only for a periodic pulse's first period, and a plain RC deck with the same marker took
       steps of up to 28 ps in a later window.
     - medium
     - The marker is a 125 GHz d_osc, gated by a PWL with a few corners, through a dac_bridge
       with 4 ps edges; each event is a breakpoint, so the step stays near 2.1 ps while the gate
       is high. wrdata now writes 12 digits, since 8 digits of time at 4 us merge points 0.1 ps
       apart. ``scripts/measure.py`` and ``scripts/lines.py`` refuse a window whose largest step
       exceeds the bench's stated limit (2.2 ps).
     - ``tests/test_measure.py`` and ``tests/test_lines.py`` (a coarse step in a window is
       refused, in either window order); the step check at 5.0 and 8.7 GHz and for IIP3 in
       doc/results.md.
   * - D2
     - The lines rows read the taps at 1 GHz with the LO off, one side driven. In operation the
       RF taps read 453 and 483 fF and the RF cutoff falls to 14.1 GHz at tt, with a tap-to-tap
       delay spread near 8%.
     - medium
     - The lines bench reads every tap in operation (LO 7 dBm at 4.5 GHz, RF -20 dBm at
       5.05 GHz, a 0.5 GHz test current on the IF line) at the replica's calibrated code, from the
       current through a 0 V probe between the tap and the core over the tap voltage, each line at
       its own fundamental, LO and IF differentially. All ten pads were re-sized on that reading.
     - lines_cutoff and lines_delay at every corner; the LO padding fault on lines_delay.
   * - D3
     - A missing iref leaves both sense nodes at vdd, so every decision is noise, and the logic
       raises cal_error in only 35 to 180 of 200 such calibrations.
     - medium
     - The logic now also raises cal_error when its searches disagree (chop codes, coarse and
       chop 0 codes, the two trims) or a repeated first decision contradicts a clear result. It
       flags all 400 random-comparator calibrations of the logic testbench; with the comparator
       seeds 101 to 120 (RTL of 868828c) 3 of 8000 pass, because 36 cycles leave no more
       decisions to spend. A direct check that iref is present would need a port and is not
       done. The trim bench at tt with iref at 0 A on 868828c (extracted core, nominal and 20
       mismatch samples) raised cal_error in all 21 calibrations.
     - logic_bench (random-comparator cases), calibration_clean rows (no false alarm with iref
       present), `signoff sim signoff/lawmix.toml trim --corner tt --at iref_ua=0`.
   * - D4
     - The replica step I_s R_s was about 112 mV at tt against the 100 mV of the specification.
     - low
     - MPUSH and MFEED went from 32 to 28.35 um, so I_s falls by 11%. k and R_s are unchanged,
       which keeps gm_tail = 8 k / R_s.
     - The replica sweep prints step_mv (100.3 mV at tt).
   * - D5
     - The NF estimate holds the reset code at 5 GHz only.
     - low
     - The nf bench now calibrates the code by a dc sweep of the code and gives the estimate at
       the five RF points; a bracket with both switch gates at vlocm runs outside CI.
     - noise_figure (stretch) at every corner; doc/datasheet.md (NF estimate and bracket).
   * - D6
     - The gain rows hold into a high-impedance IF load only; a 100 ohm differential load costs
       3.4 dB.
     - medium
     - Kept as a port requirement (README's port table). benches/load100.sp gives the gain into
       100 ohm beside the high-impedance gain at every corner (3.2 to 3.7 dB lower).
     - doc/datasheet.md (gain into a 100 ohm load), a record outside CI.
   * - D7
     - S11 is measured with the LO off only, and the LO leaks to the IF port at about +0.8 dBm.
     - low
     - The band bench now also prints S11 in operation at the five RF points from the reflected
       wave and the LO level at the IF port over the same windows.
     - band bench (s11_operating_max_db, lo_leak_max_dbm) at every corner; doc/datasheet.md.

Review of the plan for the drawn core and the model
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The LO padding fault cannot move a model row: with two cells a few degrees of LO phase cost
       the array factor less than 0.01 dB.
     - high
     - The padding fault is aimed at lines_delay, read tap to tap. The model's circuit fault (the
       steered copy k I_s with half its units) comes with the model.
     - The lo_padding_half fault (lines_delay) and the steered_half fault (model_band) in
       signoff/lawmix.toml.
   * - L2
     - A gate-network budget of an RC corner at three times 8.7 GHz allows 19 ohm, which costs
       about 2 dB at 8.7 GHz, and a capacitance-only extraction shows no resistance.
     - high
     - At most 2 ohm from each RF tap pin to its gate fingers and at most 5 mV of IR drop to the
       tail and replica sources, shown by an RC extraction outside CI.
     - ``make layout-rc`` and its record in doc/results.md: 1.59 ohm from each RF tap pin to its
       fingers, at most 4.2 mV to the tail sources and 2.3 mV to the replica sources.
   * - L3
     - Headroom and the tail gm are device probes, and an extracted netlist renames its devices,
       so one missing probe voids the whole system run.
     - high
     - Headroom moves into a command bench that finds the tail fingers in the netlist by their
       nets.
     - The headroom row on the headroom bench (scripts/headroom.py, with unit tests on a flat and
       a hierarchical netlist).
   * - L4
     - The array factor sinh(n gamma / 2) / sinh(gamma / 2) is 0/0 at the unit test's own known
       answer, and a tolerance test passes on NaN.
     - high
     - The closed form 2 cosh(gamma / 2) for n = 2, and a NaN fails the test.
     - The model's unit tests in Icarus (tests/model), which a NaN fails.
   * - L5
     - The stock IHP flow repairs one corner and its clock tree breaks the fanout limit of 8.
     - medium
     - CORNERS = slow fast with both library lists, a hold margin, a cluster size of 8 at most and
       the 5% derate in the SDC.
     - flow bench (flow_violations, flow_setup_slack, flow_hold_slack).

Review of the plan with the drawn core
--------------------------------------

The drawn core moved the DAC beside the second cell, set the padding per tap and merged the
extracted fingers for simulation, so the plan as built (doc/architecture.md) was reviewed again by a
reviewer who saw only the specification and that page, by reading and hand calculation. The cases
below are as the reviewer worked them; none of them has been rerun yet, and each is listed in
signoff/pending until its run exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - vrf carries the 10 pF RF DC block as well as its own 10 pF, so its time constant through
       30 kohm is about 0.63 us, and 1.5 us after cal_done about 9% of a code step is left (about
       -0.2 to -0.3 dB at ss_hot from code 16 to 27).
     - medium
     - Measured, not fixed: the system bench prints vrf - vbias at each window, at most 2.6 mV
       (under half a code step) at the calibrated window over the corners and crossings, and
       -4.4 to -15.9 mV at the reset-code window, which the reset-code gain (stretch) is read
       through. A longer reset hold or a network sized with the DC block counted is not done.
     - system bench (vrf_lag_mv, vrf_lag_uncal_mv) at every corner; signoff/pending.
   * - E2
     - The settle row (0.2 LSB, about 0.7 mV of vbias at N = 36) is near what the calibration
       deck resolves at reltol 1e-3 with no maximum step.
     - medium
     - Read at four tolerances at ss_hot: 0.0586, 0.0602, 0.0639 and 0.0653 LSB at reltol 2e-3,
       1e-3, 1e-4 and 1e-5, with the same code and trim, so the reading is not near the
       deck's resolution; the calibration decks run at 2e-3 since.
     - doc/results.md (review cases E1 and E2), scratch runs outside CI.
   * - E3
     - No CI bench applies the iref tolerance that the DAC range was sized for; the code margin
       at 18 uA with slow devices hot is shown only by the crossings outside CI.
     - medium
     - The trim bench runs in CI with iref at 18 uA at ss_hot and 22 uA at ff_cold
       (signoff/crossings.toml), holding code_margin and calibration_code there.
     - code_margin and calibration_code at ss_hot_iref_lo and ff_cold_iref_hi.
   * - E4
     - With the code held after calibration the tail current follows iref alone, so gain drifts
       with temperature after cal_done, and iref's temperature law is not stated.
     - medium
     - The datasheet and README require iref to hold its start-up value after cal_done over
       temperature and supply. temperature_drift calibrates at one limit and reads the gain at the
       other with iref constant.
     - temperature_drift at every corner (iref constant).
   * - E5
     - gm = 8 k / R_s depends on the kI_s / I_s ratio and on R_s against the terminations, which
       have no matching rule of their own in the drawing, and the 7-unit fixed DAC group has one
       unit off the centre.
     - medium
     - Not fixed yet: R_s from termination units and the step and steered copies in one
       common-centroid group.
     - To come: gm_ratio in the mismatch run, with the model bench.
   * - E6
     - Capacitance-only extraction hides source degeneration of the tail, which calibration does
       not see (0.5 ohm costs about 0.24 dB).
     - medium
     - The tail source IR drop is held to 5 mV at 10 mA (under 0.5 ohm) by the RC run.
     - ``make layout-rc`` (doc/results.md); a gain run on the RC netlist is to come.
   * - E7
     - The power margin rests on a tail current quoted before R_s changed, and the replica stays
       biased after cal_done.
     - low
     - The supply power row holds at tt on the extracted core; turning the replica off after
       cal_done is not done.
     - supply_power on the system bench.
   * - E8
     - At low codes the offset ramp (iref 0.91 to 1.09) spans only about one code either way, so
       a chop state could find no trip point.
     - low
     - The ramp is now centred on the .op zero of the replica error at the calibrated code and
       covers 4 mV at the drains either way (2.4 mV at the gates) whatever the code; the bench
       still fails when no trip is found.
     - sense_offset and raw_offset (30 samples at tt).

Findings of the model and the logic's flow
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Equation (10)'s ladder factor 1 / (1 - (omega / omega_c)^2) holds for image-matched ends;
       on lawmix's rppd-terminated half sections it put the model 1.06 dB above the transistors
       at tt and 1.87 dB at ff_cold.
     - high
     - The model computes the ladder factor from an ABCD chain of the actual sections, taps and
       ends, which gives the paper's value with image-matched ends (unit test), and refers the
       gain to the terminations at the corner.
     - model_agreement at every corner; tests/model.
   * - M2
     - The tail gm with the LO on sat 3 to 7% above 8 k / R_s at the calibrated code (1.067 at
       ff_cold).
     - medium
     - Replica pair 4% wider than an eighth of the tail, R_s 4.9% shorter and I_s 4.9% larger,
       so every corner keeps its code and gain (doc/failures.md).
     - gm_ratio at every corner.
   * - M3
     - The new agreement checks of the logic could raise cal_error in a working calibration.
     - medium
     - Limits of 3 codes and 4 trim LSB against spreads of at most 2 seen with iref present.
     - calibration_clean rows (corners, 20 samples, iref corners, crossings).

Review of the plan after the model and the logic's flow
-------------------------------------------------------

A fresh review of doc/architecture.md against the specification, after the third step, found
the following. The reviewer read only those two documents.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E9
     - If the model took the terminations at their nominal value while gm follows R_s at the
       corner, a 10% rppd corner alone would move the model 0.83 dB against the transistors.
     - high
     - The model bench reads every rppd it uses (terminations, R_s) by an .op of copies at the
       corner, and the DC block likewise; doc/architecture.md now says so.
     - model_agreement at the four corners in CI; the model's termination unit test.
   * - E10
     - The model's block runs take the code from a dc sweep while the transistor burst takes the
       code that calibration loaded; a one-code difference moves gm by 3 to 6%.
     - high
     - Fixed: the bench calibrates the whole circuit first and takes the block runs at the code
       that calibration loaded. The dc-sweep code is printed beside it (code_sweep), and the two
       agreed at tt in `signoff sim signoff/lawmix.toml model --corner tt` on the design of 962d550
       (extracted core) and at all four corners in the CI run of 231f7d5.
     - model_agreement and gm_ratio at the four corners.
   * - E11
     - The calibration section quoted several sets of gm_ratio figures, and the 4.9% change of
       R_s against the 4% of the pair was not explained.
     - medium
     - One set of figures, from CI, and the reason for 4.9% (every corner keeps its former code,
       ss_cold's error at code 11 having been +0.17 mV) is given in doc/failures.md.
     - gm_ratio at the four corners in CI.
   * - E12
     - The first trim is taken at code 16 and the final trim at the calibrated code; at a code
       far from 16 a large offset scales by the gm ratio, and the two trims may differ by more
       than 4 LSB in a working calibration.
     - medium
     - Covered over the codes that the corners and crossings reach: the logic testbench now
       calibrates with pair offsets of 14 LSB at code 9 and 11 LSB at code 28 without cal_error.
       In the testbench's sense chain a working calibration near code 4 with a 14 LSB pair offset
       would be flagged (trims 14 and 9.7 LSB), and no corner or crossing calibrates below 9.
     - logic_bench (tests/rtl/lawmix_cal_tb.sv); calibration_clean rows.
   * - E13
     - Distances between codes and trims could be read in magnitude or wrap in 5 bits (chop codes
       1 and 30).
     - medium
     - The logic compares codes as 6-bit signed values and trims as signed values with -0 equal
       to +0, so 1 and 30 are 29 apart; doc/architecture.md states the rule.
     - logic_bench (chop codes 4 apart, random comparator); boundary cases at exactly 3 and 4
       are not all in the bench.
   * - E14
     - The replica units are 6.24 um (three 2.08 um fingers) against the tail's 2 um fingers,
       so the ratio also rests on the narrow-width behaviour of two finger widths.
     - medium
     - Kept: gm_ratio on the extracted core reads 0.98 to 1.02 over the corners. Thirteen 2 um
       fingers a side, or the 4% put into R_s with the row restated, were not tried.
     - gm_ratio at the four corners; listed in signoff/pending.
   * - E15
     - The S11 row is read by .ac with the LO off at codes 0 and 31, while the padding was
       trimmed on in-operation readings; between the five tones the port in operation is unread.
     - medium
     - The band bench prints S11 in operation at the five tones, and the project row
       s11_operating holds their worst at -7 dB or less at every corner (-17.4 to -15.4 dB
       over the corners in the CI run of 231f7d5, extracted core). Points between the tones are
       not run in operation.
     - s11 bench (the specification's row) and band bench (s11_operating); listed in signoff/pending.
   * - E16
     - The NF estimate's conversion from the static .noise run to an SSB figure is not stated in
       the architecture.
     - low
     - doc/architecture.md now states it (the static figure raised by pi^2/4, the image band's
       source noise not counted apart); the datasheet labels it an estimate beside its bracket.
     - noise_figure (stretch); doc/datasheet.md.
