# ----------------------------------------------------------------------------
# startup.py  Settling of the self-biased nodes after the supply ramp
# ----------------------------------------------------------------------------
from kudam import figures, post

TOLERANCE = 0.01

# the operating point's table names the probes; its first column is ngspice's scale
final = post.wave("startup_op.txt", [], minimum_rows=1)
nodes = list(final)[1:]
if not nodes:
    raise SystemExit("post: startup_op.txt holds no probed node")
ramp = post.wave("startup.txt", nodes)

latest, stuck = 0.0, []
for node in nodes:
    time, settled = figures.settle_time(ramp["time"], ramp[node], final[node][0], TOLERANCE)
    latest = max(latest, time)
    if not settled:
        stuck.append(node)

# a node that never reaches its operating point gives the whole run as a lower bound
for node in stuck:
    print(f"startup: {node} ends {ramp[node][-1]:.4f} V against {final[node][0]:.4f} V at the operating point")
post.report("settle_ns", 1e9 * latest)
post.report("unsettled_nodes", float(len(stuck)))
post.report("probed_nodes", float(len(nodes)))
