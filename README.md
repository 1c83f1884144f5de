# KUDAM

KUDAM is a bidirectional 2.4 GHz mixer for the transceiver of a low-power radio SoC, built in SKY130 with 1.8 V
devices. One double-balanced core down-converts a 2.44 GHz RF tone to a 10 MHz IF in receive and up-converts a
10 MHz baseband to 2.44 GHz in transmit, with the LO at 2.43 GHz. The NMOS pair under the PMOS switching quad is the
active IF load in receive and the baseband transconductor in transmit, so one core serves as both mixers.

```
                 VDD
                  |  CT: 2.8 mA source (receive) or switch from VDD (transmit)
  RF  o--[ RF balun ]--YP YN---------------------------------------------+
                          |  PMOS quad, sources at Y, drains at X         |
  LO  o--[ LO balun ]--LOP LON--C--gates, bias VGP by MODE               |
                          |                                              |
                         XP XN ---C_c--> IF buffer (class AB) --> IFP IFN |
                          |                                              |
                   shared pair a, b  <--C_bb-- baseband balun <-- BB      |
                          |                                              |
                         VSS      MODE, RANGE, IREF --> bias and mode network
```

In receive the RF balun drives current into the quad's sources, the quad commutates it into X, and the
diode-connected part of the pair (pair a) is the IF load. In the high-gain range pair b bleeds a fixed multiple of a
replica of the centre-tap current, so pair a runs at about 0.33 mA a side. In the high-linearity range pair b is off
and pair a carries the whole 1.4 mA side current, so the load cannot run out of current at the IF swing of -8 dBm.
The step between the ranges is near 6 dB. In transmit the centre tap is fed from VDD through a switch that holds it
about 0.1 V under VDD, the quad works in triode with its own gate bias and a larger LO swing, and both parts of the
pair convert the baseband current into the RF balun. RANGE acts in receive only. The baluns are lumped transformer
models with a Q of 10, outside the drawn core.

## Results

The table below gives the figures of the whole sign-off runs under `.ci/run` in clean clones of commits 8c834a8 and
ea45aec on 2026-12-22, which gave the same figures, at tt (1.80 V, 27 C) and as the worst of the three corners tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot
(ff, 1.98 V, 85 C). The rows of `signoff/kudam.toml` simulate the core and the IF buffer from their extracted
layouts (Magic, capacitance only, fingers merged) and the bias network, the baseband balun and the balun models from
their schematics. signoff labels such a mixed run "schematic". Mismatch rows take the worst of their fixed-seed
samples. No figure comes from the model yet.

| Row | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| Down-conversion gain, high-gain range (`rx_gain`) | at least 2 dB | 4.61 dB | 3.87 dB | ss_cold | core and buffer extracted | met |
| Up-conversion gain (`tx_gain`) | at least -4 dB | 1.48 dB | -0.83 dB | ff_hot | core and buffer extracted | met |
| Up-conversion gain, high-linearity range (`tx_gain_hl`, own row) | at least -4 dB | 1.48 dB | -0.83 dB | ff_hot | core and buffer extracted | met |
| Receive gain step (`rx_gain_step`) | 4.5 to 7.5 dB | 5.50 dB | 5.23 dB | ff_hot | core and buffer extracted | met |
| Input 1 dB point, high-linearity range (`rx_ip1db`) | at least -8 dBm | -3.07 dBm | -3.22 dBm | ss_cold | core and buffer extracted | met (compression) |
| Supply rejection, 8 samples (`rx_supply_rejection`) | at least 30 dB | | 39.9 dB | ss_cold, sample 5 | core and buffer extracted | met |
| LO-to-RF isolation, 10 samples (`lo_rf_isolation`) | at least 35 dB | | 51.1 dB | ss_cold, sample 5 | core and buffer extracted | met |
| Supply power, worst setting (`supply_power`) | at most 12 mW | 11.14 mW | | tt only | core and buffer extracted | met |
| Whole circuit across MODE edges (`function_typ`, `function`) | at least -4 dB | -1.40 dB | -2.13 dB | ss_cold | core and buffer extracted | met |
| IF buffer peaking (`if_buffer_stability`) | at most 1 dB | 0.11 dB | 0.22 dB | ff_hot | core and buffer extracted | met |
| Start-up settling (`if_buffer_startup`) | at most 1000 ns | 734 ns | 919 ns | ss_cold | core and buffer extracted | met |
| Largest device voltage (`device_voltage`, own row) | at most 2.0 V | 1.903 V | 1.9985 V | ff_hot | core and buffer extracted | met |
| Noise figure estimate (`rx_noise_figure`, stretch) | at most 16 dB | 21.2 dB | 22.0 dB | ff_hot | core and buffer extracted | missed, gates nothing |
| Model against transistors (`model_agreement`) | at most 1 dB | | | | | not built, pending |
| Core gain, core alone (`core_gain`, `signoff/kudam_core.toml`) | at least 2 dB | 4.67 dB | 3.85 dB | ss_cold | core extracted | met |
| Buffer gain, buffer alone (`ifbuf_gain`, `signoff/kudam_ifbuf.toml`) | at least -2.3 dB | -1.82 dB | -2.02 dB | ff_hot | buffer extracted | met |

Both drawn cells pass DRC (the kit's KLayout deck and Magic's full rules) with zero errors and match their schematics
in LVS, and `signoff run` ends SIGNOFF PASS on `signoff/kudam_core.toml` and `signoff/kudam_ifbuf.toml` and SIGNOFF
OPEN on `signoff/kudam.toml`, whose one failing item is the model row in `signoff/pending`. The planted faults are
caught: the buffer's feedback returned to its input by `if_buffer_startup`, and a quad unit drawn on the wrong device
by LVS of the core.

The compression bench applies -20, -12, -8, -6, -4 and -2 dBm of RF in the high-linearity range, and the 1 dB point
is the lowest input at which the gain has moved 1 dB either way from its value at -20 dBm. At every corner the gain
falls smoothly (by 0.20 to 0.26 dB at -8 dBm), and the third IF harmonic is -31 to -34 dBc at -8 dBm and -23 to
-25 dBc at the 1 dB point. The function figure is the lowest of the transmit gain and of each receive gain less
6 dB, so that both receive segments are held to the 2 dB of the receive row. The noise figure is a single-sideband
estimate from `.noise` with the LO frozen at its peak and the conversion gain from a transient, so it leaves out the
noise of the switch transitions. The device voltage is the largest difference between any two terminals of any
transistor in the netlists simulated, through receive, transmit and receive with the LO on.

## Simulation time

The whole `.ci/run` of commit 8c834a8 took 689 s on 8 cores. The checks of `signoff/kudam.toml` took 581 s (562 s
of rows, 18 s of the planted fault), those of `signoff/kudam_core.toml` 83 s and those of `signoff/kudam_ifbuf.toml`
13 s, as their reports give them. The run of ea45aec took 758 s, with other simulations running beside it. The ngspice runs of the models
configuration add up to about 50 minutes of one thread (measured in a sign-off run of commit e0b0be0 on the
schematic), so two cores would need about 30 minutes (estimated, not run). A transient of the whole IP with the LO
running costs about 15 s of one thread for each 250 ns at tt.

## Use

The project needs ngspice (45), Magic (8.3), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (the
Makefile installs them into `build/venv` from `requirements.txt`), and the sign-off command `signoff`. Only a last
line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that every failing item is on the
list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs every bench at tt through `signoff sim` and prints its figures (`CORNER=ss_cold` for another corner) |
| `make layout` | draws the core and the IF buffer with Magic into `build/mag` (.mag) and `build/gds` (GDS) |
| `make extract` | extracts both drawn cells with `signoff extract` and merges each transistor's fingers into one instance in `build/extracted/CELL_merged.spice`, the netlists that the configurations simulate |
| `make crossings` | runs the shortest benches at the corner crossings outside CI and rewrites the table in `doc/crossings.rst` |
| `make layout-png` | redraws the layout plots in `doc/` (needs `$PYTHON_EXE` or a `python3` with the klayout module) |
| `make test` | runs the tests of the measurement code, prints `signoff/pending`, draws and extracts the layout, and runs `signoff run` on each configuration in `signoff/`; it fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` |

CI runs `.ci/run`, which installs its system packages and calls `make test`.

## Folders

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file, `kudam.spice` the top cell |
| `benches/` | one ngspice deck and one post-script a bench, `fixture.spice` with the sources and loads, and `sequence.spice` with the receive, transmit, receive sequence |
| `layout/` | Magic Tcl scripts of the drawn cells, their shared placement and routing procedures, and the plot script |
| `scripts/` | the crossing runs |
| `kudam/` | measurement code: waveform tables, coherent tones, gain, compression, rejection, isolation, peaking, settling, device voltages |
| `tests/` | pytest cases for the measurement code, `cases/` with its input files, `faults/` with planted faults |
| `signoff/` | the sign-off configuration, one configuration for each drawn cell, the locked limits and the list of open items |
| `doc/` | the design review table, the design notes, the crossing runs and the layout |
