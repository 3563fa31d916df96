import json
from functools import partial

import numpy as np

import measure
from decks import BenchFailure, parallel, preset_codes
from tank import TAIL_DWELL, TAIL_START, tail_search
from tuning import tuning

START_COARSE = 32                 # the codes that START holds while it trims the tail
START_FINE = 128
AWAY = 40.0                       # the second temperature, inward from the corner's own
SETTLE_TOLERANCE = 0.01
SWING_WINDOW = 5e-9               # the swing and the frequency are read over the hold's last 5 ns
KICK_TIME = 0.2e-9


def other_temperature(temperature):
    return temperature + AWAY if temperature + AWAY <= 125 else temperature - AWAY


def swing_figures(search):
    """Swing a side and frequency at the chosen code, and the swing's settling to 1 % after the start-up kick,
    the last code change and the detector's turn-off."""
    time, difference = search["time"], search["difference"]
    middles, amplitudes = measure.cycle_amplitudes(time, difference)
    swing = amplitudes / 2
    end = search["end_s"]
    late = (middles >= end - SWING_WINDOW) & (middles <= end)
    if np.count_nonzero(late) < 10:
        raise BenchFailure("fewer than ten oscillator cycles in the swing window")
    final = float(np.mean(swing[late]))
    frequency = measure.window_frequency(time, difference, end - SWING_WINDOW, end)
    # The swing moves at the kick, at the last code change and when the detector and its bias leg turn off
    # after the last read, so each is settled on its own: the start code up to the first read, the last code up
    # to the last read, and the held code against the hold's mean.
    change = search["change_s"]
    off = search["reads"][-1][0]
    segments = [("startup", KICK_TIME, search["reads"][0][0])]
    if 0 < change < off:
        segments.append(("code_step", change, off))
    segments.append(("code_step" if change == off else "amp_off", off, end))
    settles = {}
    try:
        for name, begin, stop in segments:
            inside = (middles >= begin) & (middles <= stop)
            settles[name] = measure.settling_time(middles[inside], swing[inside], begin, SETTLE_TOLERANCE,
                                                  final=final if stop == end else None)
    except ValueError:
        # still moving at the end of a segment: not settled within it
        settles = {"unsettled": TAIL_DWELL}
    return {"code": search["code"], "reads": search["reads"], "swing_v": final, "frequency_hz": float(frequency),
            "settle_s": settles, "swing_min_v": float(swing[late].min()), "swing_max_v": float(swing[late].max())}


def model(corner):
    """The model bench: the tail code that the logic's search chooses at the START codes, its swing, settling and
    frequency; WAKE's one-step nudge from that code 40 C inward, and the drift between the two; the banks'
    tuning at the chosen code."""
    away_temperature = other_temperature(corner.temp)
    here = swing_figures(tail_search(corner, "tail_search", START_COARSE, START_FINE, TAIL_START))
    # The loop bench starts at preset codes, whose tail code must be the one this search chooses
    preset = preset_codes(corner)[0]
    if preset != here["code"]:
        raise BenchFailure(f"the loop bench's preset tail code {preset} differs from the search's {here['code']}; "
                           "make loop-codes renews the table")
    search_away, _ = parallel([
        (partial(tail_search, single=True),
         (corner, "tail_search_away", START_COARSE, START_FINE, here["code"], away_temperature)),
        (tuning, (corner, here["code"])),
    ], workers=2)
    away = swing_figures(search_away)
    drift = (away["frequency_hz"] - here["frequency_hz"]) / (away_temperature - corner.temp)
    record = {"corner": corner.name, "start_codes": [START_COARSE, START_FINE], "drift_hz_per_c": drift,
              "temperatures": {str(corner.temp): here, str(away_temperature): away}}
    (corner.folder / "oscillator.json").write_text(json.dumps(record, indent=1))
    settle = max(max(value["settle_s"].values()) for value in (here, away))
    print(f"tail_code = {here['code']}")
    print(f"tail_code_away = {away['code']}")
    print(f"swing_v = {here['swing_v']:.4f}")
    print(f"swing_away_v = {away['swing_v']:.4f}")
    print(f"swing_settle_ns = {settle * 1e9:.2f}")
    print(f"start_ghz = {here['frequency_hz'] / 1e9:.6f}")
    print(f"start_away_ghz = {away['frequency_hz'] / 1e9:.6f}")
    print(f"drift_mhz_per_40c = {drift * AWAY / 1e6:.3f}")
