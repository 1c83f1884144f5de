# ----------------------------------------------------------------------------
# ifbuf_loop.py  IF buffer closed-loop peaking
# ----------------------------------------------------------------------------
from kudam import figures, post

wave = post.wave("ifbuf_loop.txt", ["frequency", "buffer"])
post.report("peaking_db", figures.peaking_db(wave["frequency"], wave["buffer"]))
post.report("gain_10mhz_db", post.decibels(post.at_frequency(wave, "buffer", 10e6)))
