# ----------------------------------------------------------------------------
# records.py  Model sweeps too long for CI, written to doc/records
# ----------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kudam import model  # noqa: E402

RF_POWERS = np.arange(-40.0, 5.01, 1.0)
BB_POWERS = np.arange(-40.0, -2.99, 1.0)
LO_POWERS = np.arange(-6.0, 6.01, 0.5)
QUAD_OFFSETS_MV = np.array([0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0])
PAIR_OFFSETS_PCT = np.array([0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0])


def write(path, header, columns, rows):
    for row in rows:
        if not all(math.isfinite(value) for value in row):
            sys.exit(f"records: {path.name}: the model gave a value that is not finite in {row}")
    lines = [f"# {line}" for line in header] + [",".join(columns)]
    lines += [",".join(f"{value:.4f}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"records: wrote {path}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Model sweeps from the parameters of one model bench run.")
    parser.add_argument("--parameters", required=True, help="model_parameters.json of a model bench run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="names the run, e.g. 'signoff sim of commit abc1234'")
    parser.add_argument("--out", default="doc/records")
    options = parser.parse_args(arguments)

    path = Path(options.parameters)
    if not path.is_file():
        sys.exit(f"records: {path}: no such file (run the model bench first)")
    try:
        blocks = model.from_json(json.loads(path.read_text()))
    except (ValueError, TypeError, json.JSONDecodeError) as error:
        sys.exit(f"records: {path}: {error}")
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    header = [f"generator: scripts/records.py (kudam/model.py), generated file, do not edit",
              f"corner: {options.corner}",
              f"parameters: model bench, {options.run}"]

    rows = [(power, model.rx_gain_db(blocks, "hg", power), model.rx_gain_db(blocks, "hl", power))
            for power in RF_POWERS]
    write(out / "rx_gain_vs_rf_power.csv", header, ("rf_dbm", "gain_hg_db", "gain_hl_db"), rows)

    rows = [(power, model.tx_output_dbm(blocks, "hg", power), model.tx_output_dbm(blocks, "hl", power))
            for power in BB_POWERS]
    write(out / "tx_out_vs_bb_power.csv", header, ("bb_dbm", "out_hg_dbm", "out_hl_dbm"), rows)

    rows = [(power, model.rx_gain_db(blocks, "hg", lo_dbm=power), model.rx_gain_db(blocks, "hl", lo_dbm=power))
            for power in LO_POWERS]
    write(out / "gain_vs_lo_power.csv", header, ("lo_dbm", "gain_hg_db", "gain_hl_db"), rows)

    rows = [(volts, model.rx_lo_isolation_db(blocks, volts * 1e-3), share,
             model.tx_lo_isolation_db(blocks, share / 100.0))
            for volts, share in zip(QUAD_OFFSETS_MV, PAIR_OFFSETS_PCT)]
    write(out / "lo_feedthrough_vs_offset.csv", header,
          ("quad_offset_mv", "rx_isolation_db", "pair_offset_pct", "tx_isolation_db"), rows)


if __name__ == "__main__":
    main()
