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
`.ci/run` in a clean clone on 2026-12-21, at tt (1.80 V, 27 C) and as the worst of the three corners tt, ss_cold
(ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). Every figure is from the schematic with estimated wire loads,
and mismatch rows take the worst of their fixed-seed samples. No figure is from an extracted layout or the model yet.

RESULTS_TABLE

## Use

The project needs ngspice (45), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (the
Makefile installs them into `build/venv` from `requirements.txt`), and the sign-off command `signoff`. Only a last
line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that every failing item is on the
list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs every bench at tt through `signoff sim` and prints its figures (`CORNER=ss_cold` for another corner) |
| `make test` | runs the tests of the measurement code, prints `signoff/pending`, and runs `signoff run` on each configuration in `signoff/`; it fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` |

CI runs `.ci/run`, which installs its system packages and calls `make test`.

## Folders

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file, `kudam.spice` the top cell |
| `benches/` | one ngspice deck and one post-script a bench, and `fixture.spice` with the sources and loads |
| `kudam/` | measurement code: waveform tables, coherent tones, gain, compression, rejection, isolation, peaking, settling |
| `tests/` | pytest cases for the measurement code, `cases/` with its input files, `faults/` with planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | the design review table, the design notes and the crossing runs |
