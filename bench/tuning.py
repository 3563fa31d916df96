import json

import numpy as np

from decks import parallel, step
from tank import tank_frequencies

LEAD_TUNING = 20e-9
WINDOW_COARSE = 2e-9


def tuning(corner):
    parts = [range(start, start + 32) for start in range(0, 64, 32)]
    jobs = [(tank_frequencies, (corner, f"tuning_f{fine}_c{part[0]}", [step(code, fine) for code in part], WINDOW_COARSE,
                                LEAD_TUNING)) for fine in (0, 255) for part in parts]
    results = parallel(jobs)
    low_fine = np.array(sum(results[:2], []))
    high_fine = np.array(sum(results[2:], []))
    steps = 0.5 * ((low_fine[:-1] - low_fine[1:]) + (high_fine[:-1] - high_fine[1:]))
    local = np.maximum(np.r_[steps[:1], steps], np.r_[steps, steps[-1:]])
    span = (high_fine - low_fine) / local
    record = {"corner": corner.name, "fine0_hz": low_fine.tolist(), "fine255_hz": high_fine.tolist()}
    (corner.folder / "tuning.json").write_text(json.dumps(record, indent=1))
    print(f"low_ghz = {min(low_fine.min(), high_fine.min()) / 1e9:.5f}")
    print(f"high_ghz = {max(low_fine.max(), high_fine.max()) / 1e9:.5f}")
    print(f"fine_span_steps = {span.min():.4f}")
    print(f"coarse_step_min_mhz = {steps.min() / 1e6:.4f}")
    print(f"coarse_step_max_mhz = {steps.max() / 1e6:.4f}")
    print(f"fine_range_min_mhz = {(high_fine - low_fine).min() / 1e6:.4f}")
