# Crossings of the specification's ranges, run outside CI with make crossings.
# The project's own benches and cells, at corners that cross process, supply, temperature,
# passives and iref against one another. It holds no rows, so signoff sim prints the figures.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "crossing runs of the lawmix benches outside CI, judged by reading their figures"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 105

[[corner]]
name = "ss_hot_lowr"
process = "ss"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_cold_lowr"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_cold_highr"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_cold_iref_hi"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {iref_ua = 22}

[[corner]]
name = "ss_hot_iref_lo"
process = "ss"
vdd = 1.08
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {iref_ua = 18}

[[corner]]
name = "tt_iref_lo2"
process = "tt"
vdd = 1.2
temp = 27
params = {iref_ua = 16}

[[corner]]
name = "tt_iref_hi2"
process = "tt"
vdd = 1.2
temp = 27
params = {iref_ua = 24}

[library]
cells = ["lawmix_core", "strongarm", "lo_bias", "spiral"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "lawmix_core"
layout = "build/gds/lawmix_core.gds"
extracted = "build/extracted/lawmix_core_merged.spice"

[[cell]]
name = "spiral"
schematic = "cells/spiral.spice"

# Whole circuit, logic in d_cosim
[[bench]]
name = "system"
deck = "benches/system.sp"
post = "python3 scripts/measure.py gain --data $SIGNOFF_DIR/if.txt --length 4e-9 --window gain_uncal_db=1.502e-6::4.5e9 --window gain_db=4.002e-6::4.5e9 --max-step 2.2e-12"
minutes = 40

[[bench]]
name = "band"
deck = "benches/band.sp"
post = "python3 scripts/measure.py gain --data $SIGNOFF_DIR/if.txt --length 10e-9 --window gain_3g1_db=4.002e-6:10e-9:2.6e9 --window gain_4g5_db=4.014e-6:4e-9:4.0e9 --window gain_6g0_db=4.020e-6:4e-9:5.5e9 --window gain_7g5_db=4.026e-6:4e-9:7.0e9 --window gain_8g7_db=4.032e-6:10e-9:8.2e9 --summary --max-step 2.2e-12"
minutes = 40

# Calibration from reset, then the replica error of every code by .op
[[bench]]
name = "trim"
command = "python3 scripts/calibration.py trim"
cell = ["lawmix_core", "strongarm", "lo_bias", "spiral"]
minutes = 20

# Trip points of the sense chain in both chop states, after calibration
[[bench]]
name = "offset"
command = "python3 scripts/calibration.py offset"
cell = ["lawmix_core", "strongarm", "lo_bias", "spiral"]
minutes = 20

# Calibration at the corner, gain at the far temperature limit with the code held
[[bench]]
name = "drift"
command = "python3 scripts/calibration.py drift"
cell = ["lawmix_core", "strongarm", "lo_bias", "spiral"]
minutes = 20

# Logic alone in Icarus
[[bench]]
name = "logic"
command = "bash tests/rtl/run.sh --report"
no_corners = "a self-checking RTL testbench in Icarus; no circuit corner bears on it"

[[bench]]
name = "iip3"
deck = "benches/iip3.sp"
post = "python3 scripts/measure.py iip3 --data $SIGNOFF_DIR/if.txt --start 4.002e-6 --length 20e-9 --if-tones 0.5e9 0.55e9 --input-dbm -20 --max-step 2.2e-12"

[[bench]]
name = "lines"
deck = "benches/lines.sp"
post = "python3 scripts/lines.py --data $SIGNOFF_DIR/taps.txt --start 4e-9 --length 20e-9 --max-step 2.2e-12"

[[bench]]
name = "s11"
deck = "benches/s11.sp"

[[bench]]
name = "nf"
deck = "benches/nf.sp"

[[bench]]
name = "spiral_q"
deck = "benches/spiral_q.sp"

# Logic in co-simulation with reset held and no clock
[[bench]]
name = "reset_hold"
deck = "benches/reset_hold.sp"

# Block design benches, run by make blocks; no row reads them
[[bench]]
name = "replica_sweep"
deck = "benches/replica_sweep.sp"

[[bench]]
name = "replica_offset"
deck = "benches/replica_offset.sp"
as_printed = ["raw_offset_mv"]

[[bench]]
name = "strongarm"
deck = "benches/strongarm.sp"

[[bench]]
name = "cosim_smoke"
deck = "benches/cosim_smoke.sp"

