# ----------------------------------------------------------------------------
# startup.py  Settling of the self-biased nodes after the supply ramp
# ----------------------------------------------------------------------------
from kudam import figures, post, waves

NODES = ["v(ifp)", "v(ifn)", "v(xdut.xp)", "v(xdut.xn)", "v(xdut.ct)", "v(xdut.igp)", "v(xdut.ibl)",
         "v(xdut.itx)", "v(xdut.ibp)", "v(xdut.ibt)", "v(xdut.bbp)", "v(xdut.bbn)", "v(xdut.xifb.gnp)",
         "v(xdut.xifb.gnn)", "v(xdut.xifb.gpp)", "v(xdut.xifb.gpn)", "v(xdut.xifb.jp)", "v(xdut.xifb.jn)"]
TOLERANCE = 0.01

final = post.wave("startup_op.txt", NODES, minimum_rows=1)
ramp = post.wave("startup.txt", NODES)

latest, stuck = 0.0, []
for node in NODES:
    time, settled = figures.settle_time(ramp["time"], ramp[node], final[node][0], TOLERANCE)
    latest = max(latest, time)
    if not settled:
        stuck.append(node)

# a node that never reaches its operating point gives the whole run as a lower bound
for node in stuck:
    print(f"startup: {node} ends {ramp[node][-1]:.4f} V against {final[node][0]:.4f} V at the operating point")
post.report("settle_ns", 1e9 * latest)
post.report("unsettled_nodes", float(len(stuck)))
