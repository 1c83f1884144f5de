# KUDAM

KUDAM is a bidirectional 2.4 GHz mixer for the transceiver of a low-power radio SoC, built in SKY130 with 1.8 V
devices. One double-balanced core down-converts a 2.44 GHz RF tone to a 10 MHz IF in receive and up-converts a
10 MHz baseband to 2.44 GHz in transmit, with the LO at 2.43 GHz. The NMOS pair under the PMOS switching quad is the
active IF load in receive and the baseband transconductor in transmit, so one core serves as both mixers.

```
                 VDD
                  |  CT: 2.8 mA source (receive) or switch to VDD (transmit)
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
diode-connected part of the pair (pair a) is the IF load, while pair b bleeds a fixed multiple of a replica of the
centre-tap current. RANGE moves that split for a 6 dB gain step. In transmit the centre tap is tied to VDD, the quad
works in triode with its own gate bias and a larger LO swing, and the whole pair converts the baseband current into
the RF balun. The baluns are lumped transformer models with a Q of 10, outside the drawn core.

## Results

The table below gives the figures of the last whole sign-off run, `signoff run signoff/kudam.toml` under
`.ci/run` in clean clones of commits 3918a55 and ee6b036 on 2026-12-21 (both gave the same figures), at tt (1.80 V, 27 C) and as the worst of the three corners tt, ss_cold
(ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). Every figure is from the schematic with estimated wire loads,
and mismatch rows take the worst of their fixed-seed samples. No figure is from an extracted layout or the model yet.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Down-conversion gain, high-gain range (`rx_gain`) | at least 2 dB | 6.00 dB | 5.86 dB | ff_hot | met |
| Up-conversion gain (`tx_gain`) | at least -4 dB | 5.14 dB | 2.85 dB | ss_cold | met |
| Up-conversion gain, high-linearity range (`tx_gain_hl`, own row) | at least -4 dB | 4.32 dB | 2.72 dB | ff_hot | met |
| Receive gain step (`rx_gain_step`) | 4.5 to 7.5 dB | 6.27 dB | 6.72 dB | ff_hot | met |
| Input 1 dB compression, high-linearity range (`rx_ip1db`) | at least -8 dBm | -2 dBm | -2 dBm | every corner | met (lower bound, see below) |
| Supply rejection, 8 samples (`rx_supply_rejection`) | at least 30 dB | 44.3 dB | 42.1 dB | ss_cold, sample 6 | met |
| LO-to-RF isolation, 10 samples (`lo_rf_isolation`) | at least 35 dB | 45.1 dB | 42.2 dB | ss_cold, sample 8 | met |
| Supply power, worst setting (`supply_power`) | at most 12 mW | 10.24 mW | | tt only | met |
| Whole circuit across MODE edges (`function_typ`, `function`) | at least -4 dB | 0.00 dB | -0.14 dB | ff_hot | met |
| IF buffer peaking (`if_buffer_stability`) | at most 1 dB | 0.08 dB | 0.17 dB | ff_hot | met |
| Start-up settling (`if_buffer_startup`) | at most 1000 ns | 713 ns | 894 ns | ss_cold | met |
| Noise figure estimate (`rx_noise_figure`, stretch) | at most 16 dB | 22.3 dB | 30.4 dB | ss_cold | missed, gates nothing |
| Model against transistors (`model_agreement`) | at most 1 dB | | | | not built, pending |

The compression bench steps the RF power through -20, -11, -8, -5 and -2 dBm. The gain had not fallen by 1 dB at
-2 dBm at any corner, so the figure is the highest power applied, a lower bound of the 1 dB point. The function
figure is the lowest of the transmit gain and of each receive gain less 6 dB, so that both receive segments are
held to the 2 dB of the receive row. The noise figure is a single-sideband estimate from `.noise` with the LO frozen
at its peak and the conversion gain from a transient, so it leaves out the noise of the switch transitions.

## Simulation time

The run of commit 3918a55 took 461 s in all on 8 cores, of which 431 s were the sign-off run (472 s and 441 s at ee6b036). Its ngspice runs add up to
2818 s of one thread, so two cores would need about 25 minutes (estimated, not run). A transient of the whole IP with the LO running costs
about 15 s of one thread for each 250 ns at tt (rx_gain: 79 s for two 650 ns transients and their operating
points).

## Use

The project needs ngspice (45), Magic (8.3), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (the
Makefile installs them into `build/venv` from `requirements.txt`), and the sign-off command `signoff`. Only a last
line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that every failing item is on the
list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs every bench at tt through `signoff sim` and prints its figures (`CORNER=ss_cold` for another corner) |
| `make layout` | draws the core and the IF buffer with Magic into `build/mag` (.mag) and `build/gds` (GDS) |
| `make layout-png` | redraws the layout plots in `doc/` (needs `$PYTHON_EXE` or a `python3` with the klayout module) |
| `make test` | runs the tests of the measurement code, prints `signoff/pending`, draws the layout, and runs `signoff run` on each configuration in `signoff/`; it fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` |

CI runs `.ci/run`, which installs its system packages and calls `make test`.

## Folders

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file, `kudam.spice` the top cell |
| `benches/` | one ngspice deck and one post-script a bench, and `fixture.spice` with the sources and loads |
| `layout/` | Magic Tcl scripts of the drawn cells, their shared placement and routing procedures, and the plot script |
| `kudam/` | measurement code: waveform tables, coherent tones, gain, compression, rejection, isolation, peaking, settling |
| `tests/` | pytest cases for the measurement code, `cases/` with its input files, `faults/` with planted faults |
| `signoff/` | the sign-off configuration, one configuration for each drawn cell, the locked limits and the list of open items |
| `doc/` | the design review table, the design notes, the crossing runs and the layout |
