#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decks import Corner, run_bench  # noqa: E402
from detector_bench import detector  # noqa: E402
from dividers import dividers, restart  # noqa: E402
from loop import loop  # noqa: E402
from noise import noise  # noqa: E402
from oscillator import model, model_with_runs  # noqa: E402
from power import power  # noqa: E402
from stress import stress  # noqa: E402

BENCHES = {"dividers": dividers, "model": model, "model-runs": model_with_runs, "detector": detector, "loop": loop, "noise": noise,
           "power": power, "restart": restart, "stress": stress}

if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None, help="a crossing's temperature, by hand only")
    parser.add_argument("--vdd", type=float, default=None, help="a crossing's supply, by hand only")
    arguments = parser.parse_args()
    run_bench(lambda: BENCHES[arguments.bench](Corner(arguments.corner, arguments.temp, arguments.vdd)))
