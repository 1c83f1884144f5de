# ----------------------------------------------------------------------------
# isolation.py  LO-to-RF isolation, worse of both modes
# ----------------------------------------------------------------------------
from kudam import figures, post

START = 40e-9
PERIODS = 100 / post.LO_HZ

found = {}
for mode in ("rx", "tx"):
    wave = post.wave(f"isolation_{mode}.txt", ["v(rf)"])
    leaked = figures.single_dbm(wave, "v(rf)", post.LO_HZ, START, PERIODS)
    found[mode] = figures.isolation_db(0.0, leaked)
    post.report(f"isolation_{mode}_db", found[mode])

post.report("isolation_db", figures.worst(found)[1])
