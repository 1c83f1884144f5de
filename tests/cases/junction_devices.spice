* transistors whose junctions see the waveforms of junction_waves.spice

.subckt junctions supply drain_n bulk_n drain_p well_p drain_r mid gate
xnf  drain_n  gate  0       bulk_n  sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpf  drain_p  gate  supply  well_p  sky130_fd_pr__pfet_01v8 w=2 l=0.15
xrev drain_r  gate  mid     0       sky130_fd_pr__nfet_01v8 w=1 l=0.15
xtie 0        gate  0       0       sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends junctions

xcase supply drain_n bulk_n drain_p well_p drain_r mid gate junctions
