#!/usr/bin/env python3
import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def finish(figure, axes, x_label, y_label, title, path):
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def tuning(record, path):
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    codes = range(len(record["fine0_hz"]))
    axes.plot(codes, [value / 1e9 for value in record["fine255_hz"]], label="fine code 255")
    axes.plot(codes, [value / 1e9 for value in record["fine0_hz"]], label="fine code 0")
    axes.axhspan(4.68, 4.92, color="0.9", label="required 4.68 to 4.92 GHz")
    finish(figure, axes, "coarse code", "oscillator frequency (GHz)",
           f"Bench model (tuning) at {record['corner']}, schematic (transistors)", path)


def settling(record, path):
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    error = record["settling"]["error_ps"]
    crossing = record["settling"]["crossing"]
    axes.plot(range(len(error)), error, lw=0.9)
    axes.axvspan(crossing, crossing + 32, color="0.9", label="32 cycles judged")
    axes.axhline(0, color="0.4", lw=0.6)
    finish(figure, axes, "reference cycle", "divider minus reference (ps)",
           f"Bench loop at {record['corner']}, settling run (model oscillator, transistor detector)", path)


def phase_noise(record, path):
    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=100)
    offsets = record["offsets_hz"]
    for name, level in record["levels_dbc"].items():
        if name == "sum":
            style = {"color": "0.1", "lw": 1.6}
        elif name == "oscillator, free":
            style = {"color": "0.5", "ls": "--", "lw": 0.8}
        else:
            style = {"lw": 0.9}
        axes.semilogx(offsets, level, label=name, **style)
    axes.set_xlim(offsets[0], 40e6)
    axes.set_ylim(-180, -70)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) at the LO (dBc/Hz)")
    axes.set_title(f"Bench noise at {record['corner']}: phase noise by source, schematic tank, linearised loop",
                   fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--signoff", action="store_true", help="read the records of the last signoff run")
    parser.add_argument("--only", choices=("tuning", "settling", "phase_noise"), help="draw this picture alone")
    arguments = parser.parse_args()
    pictures = (("model", "tuning", tuning, "tuning.png"), ("loop", "loop", settling, "settling.png"),
                ("noise", "noise", phase_noise, "phase_noise.png"))
    # The noise bench runs at slow alone, so its picture is drawn only when asked for.
    for bench, name, draw, picture in pictures:
        if picture != f"{arguments.only}.png" and (arguments.only or bench == "noise"):
            continue
        if arguments.signoff:
            source = ROOT / "build" / "signoff" / "pll" / "spec" / bench / arguments.corner / f"{name}.json"
        else:
            source = ROOT / "build" / "bench" / arguments.corner / f"{name}.json"
        if not source.is_file():
            raise SystemExit(f"{source} is missing: run bench {bench} at {arguments.corner} first")
        draw(json.loads(source.read_text()), ROOT / "doc" / picture)
