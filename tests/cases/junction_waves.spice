* known waveforms on the nets of junction_devices.spice
* bulk_n peaks 0.42 V over the source at 0 and 0.32 V over the drain at 0.1 V
* well_p dips to 1.55 V, 0.25 V under the source at 1.8 V and 0.55 V over the drain
* drain_r and mid stay 1.2 V and 0.5 V over their body at 0
vsupply  supply  0 1.8
vdrainn  drain_n 0 0.1
vbulkn   bulk_n  0 pwl(0 0 1n 0.42 2n 0)
vdrainp  drain_p 0 1.0
vwellp   well_p  0 pwl(0 1.8 1.5n 1.55 2.5n 1.8)
vdrainr  drain_r 0 1.2
vmid     mid     0 0.5
vgate    gate    0 0.9
