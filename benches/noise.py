# ----------------------------------------------------------------------------
# noise.py  Receive noise figure estimate
# ----------------------------------------------------------------------------
import math

import numpy as np

from kudam import post, tones

SOURCE_OHMS = 50.0
REFERENCE_KELVIN = 290.0

wave = post.wave("noise_gain.txt", ["v(ifp_load)", "v(ifn_load)"])
output = post.differential_peak(wave, post.IF_HZ, post.SETTLE, post.WINDOW)
voltage_gain = output / tones.open_peak_volts(-30.0)

density = post.wave("noise_density.txt", ["frequency", "onoise_spectrum"])
device = float(np.interp(post.IF_HZ, density["frequency"], density["onoise_spectrum"])) ** 2

# source noise reaches the IF from both sidebands; the device noise of the frozen state stands
# for the whole LO cycle, so switch transitions and folding from LO harmonics are not counted
source = voltage_gain ** 2 * 4 * tones.BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS
post.report("nf_db", 10 * math.log10(2 + device / source))
post.report("nf_dsb_db", 10 * math.log10(1 + device / (2 * source)))
post.report("conversion_voltage_gain", voltage_gain)
