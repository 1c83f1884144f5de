# ----------------------------------------------------------------------------
# power.py  Supply power, worst of four settings
# ----------------------------------------------------------------------------
import numpy as np

from kudam import figures, post

START, STOP = 50e-9, 150e-9

volts = post.supply_volts()
found = {}
for setting in ("rx_hg", "rx_hl", "tx_hg", "tx_hl"):
    wave = post.wave(f"power_{setting}.txt", ["i(vsupply)"])
    inside = (wave["time"] >= START) & (wave["time"] <= STOP)
    times, current = wave["time"][inside], -wave["i(vsupply)"][inside]
    found[setting] = 1e3 * volts * np.trapezoid(current, times) / (times[-1] - times[0])
    post.report(f"power_{setting}_mw", found[setting])

post.report("power_mw", figures.worst(found, lowest=False)[1])
