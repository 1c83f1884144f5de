# ----------------------------------------------------------------------------
# startup.py  Settling of the self-biased nodes after the supply ramp
# ----------------------------------------------------------------------------
from kudam import figures, post

TOLERANCE = 0.01
MODES = {"rx": "receive", "tx": "transmit"}

settles = {}
for mode, words in MODES.items():

    # the operating point's table names the probes; its first column is ngspice's scale
    final = post.wave(f"startup_{mode}_op.txt", [], minimum_rows=1)
    nodes = list(final)[1:]
    if not nodes:
        raise SystemExit(f"post: startup_{mode}_op.txt holds no probed node")
    ramp = post.wave(f"startup_{mode}.txt", nodes)

    latest, stuck = 0.0, []
    for node in nodes:
        time, settled = figures.settle_time(ramp["time"], ramp[node], final[node][0], TOLERANCE)
        latest = max(latest, time)
        if not settled:
            stuck.append(node)

    # a node that never reaches its operating point gives the whole run as a lower bound
    for node in stuck:
        print(f"startup: {words}, {node} ends {ramp[node][-1]:.4f} V against {final[node][0]:.4f} V "
              "at the operating point")
    settles[mode] = 1e9 * latest
    post.report(f"settle_{mode}_ns", settles[mode])
    post.report(f"unsettled_{mode}_nodes", float(len(stuck)))
    post.report(f"probed_{mode}_nodes", float(len(nodes)))

mode, worst = figures.worst(settles, lowest=False)
print(f"startup: slowest in {MODES[mode]}")
post.report("settle_ns", worst)
