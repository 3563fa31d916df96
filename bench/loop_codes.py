#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decks import CODES, BenchFailure, Corner, parallel  # noqa: E402
from detector import detector_threshold  # noqa: E402
from loop import find_code  # noqa: E402


def codes_at(name):
    corner = Corner(name)
    (coarse, fine, scan, aim, search), threshold = parallel([(find_code, (corner,)), (detector_threshold, (corner,))])
    return name, {"tail": search["code"], "coarse": coarse, "fine": fine, "aim_hz": round(aim, 1),
                  "threshold_ps": round(threshold * 1e12, 3),
                  "scan_hz": {str(code): round(value, 1) for code, value in scan.items()},
                  "tail_reads": [list(read) for read in search["reads"]]}


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    arguments = parser.parse_args()
    try:
        found = dict(parallel([(codes_at, (name,)) for name in arguments.corners], workers=len(arguments.corners)))
    except (BenchFailure, ValueError) as failure:
        print(f"loop codes failed: {failure}", file=sys.stderr)
        sys.exit(1)
    table = json.loads(CODES.read_text()) if CODES.exists() else {}
    table["generator"] = ("written by bench/loop_codes.py (make loop-codes): the logic's tail search at the START "
                          "codes, a coarse scan at the chosen tail code and the detector's flip point, schematic")
    table.update(found)
    CODES.write_text(json.dumps(table, indent=1) + "\n")
    for name, codes in found.items():
        print(f"{name}: tail {codes['tail']}, coarse {codes['coarse']}, fine {codes['fine']}, "
              f"aim {codes['aim_hz'] / 1e9:.6f} GHz, detector {codes['threshold_ps']:.3f} ps")
