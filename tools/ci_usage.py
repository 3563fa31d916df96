#!/usr/bin/env python3
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(cpu_minutes|peak_memory_mb|run_minutes) = ([-+0-9.eE]+)\s*$", re.M)


def main(folder):
    logs = sorted(Path(folder).glob("**/command.log"))
    if not logs:
        print(f"no bench logs under {folder}")
        return 1
    total = 0.0
    print(f"{'bench run':60} {'cpu min':>8} {'peak MB':>8}")
    for log in logs:
        figures = dict(FIGURE.findall(log.read_text(errors="replace")))
        name = str(log.parent.relative_to(folder))
        if "cpu_minutes" not in figures:
            print(f"{name:60} {'none':>8} {'none':>8}  (the bench printed no usage)")
            continue
        total += float(figures["cpu_minutes"])
        print(f"{name:60} {float(figures['cpu_minutes']):8.1f} {float(figures['peak_memory_mb']):8.0f}")
    print(f"{'benches together':60} {total:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
