# ----------------------------------------------------------------------------
# power.py  Settled supply power, worst of four settings
# ----------------------------------------------------------------------------
import sys

import numpy as np

from kudam import figures, post

START, STOP = 1.5e-6, 2.0e-6

# ngspice saves from its first step at or after the start, so the runs may begin one step late
STEP = 10e-12

volts = post.supply_volts()
found = {}
for setting in ("rx_hg", "rx_hl", "tx_hg", "tx_hl"):
    wave = post.wave(f"power_{setting}.txt", ["i(vsupply)"])
    if wave["time"][0] > START + STEP or wave["time"][-1] < STOP - STEP:
        sys.exit(f"power: the {setting} run covers {wave['time'][0]:.4g} to {wave['time'][-1]:.4g} s, "
                 f"not {START:.4g} to {STOP:.4g} s")
    inside = (wave["time"] >= START) & (wave["time"] <= STOP)
    times, current = wave["time"][inside], -wave["i(vsupply)"][inside]
    found[setting] = 1e3 * volts * np.trapezoid(current, times) / (times[-1] - times[0])
    post.report(f"power_{setting}_mw", found[setting])

setting, worst = figures.worst(found, lowest=False)
print(f"power: worst setting {setting}, mean from {1e9 * START:.0f} to {1e9 * STOP:.0f} ns")
post.report("power_mw", worst)
