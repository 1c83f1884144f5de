# ----------------------------------------------------------------------------
# tx_gain.py  Up-conversion gain and balun balance in both ranges
# ----------------------------------------------------------------------------
from kudam import figures, post, waves

imbalances = {}
for name, figure in (("hg", "gain_db"), ("hl", "gain_hl_db")):
    wave = post.wave(f"tx_gain_{name}.txt", ["v(rf)", "v(xdut.bbp)", "v(xdut.bbn)"])
    post.report(figure, post.tx_gain_db(wave, bb_dbm=-20, start=300e-9))
    lower = post.tone_peak(wave, "v(rf)", post.LO_HZ - post.IF_HZ, 300e-9, post.WINDOW)
    upper = post.tone_peak(wave, "v(rf)", post.RF_HZ, 300e-9, post.WINDOW)
    post.report(f"sideband_balance_{name}_db", post.decibels(upper / lower))

    # BBN over BBP, the balun's outputs at the pair
    try:
        ratio = figures.amplitude_ratio(wave, "v(xdut.bbn)", "v(xdut.bbp)", post.IF_HZ, 300e-9, post.WINDOW)
        imbalances[name] = figures.imbalance(ratio)
    except waves.WaveError as error:
        raise SystemExit(f"post: balun outputs: {error}")
    post.report(f"bb_ratio_{name}", ratio)

name, worst = figures.worst(imbalances, lowest=False)
print(f"tx_gain: balun balance worst in the {name} range")
post.report("bb_imbalance", worst)
