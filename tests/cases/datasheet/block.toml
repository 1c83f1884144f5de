name = "block"

[library]
cells = ["kudam_ifbuf"]

[[spec]]
name   = "ifbuf_gain"
figure = "ifbuf_gain.gain_db"
min    = -2.3
unit   = "dB"
