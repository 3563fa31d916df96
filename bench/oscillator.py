import json
from functools import partial

import numpy as np

import measure
import model_runs
from decks import PARKED, BenchFailure, parallel, preset_codes
from dividers import restart
from model_runs import detector_figures
from tank import TAIL_DWELL, TAIL_START, tail_search
from tuning import tuning

START_COARSE = 32                 # the codes that START holds while it trims the tail
START_FINE = 128
AWAY = 40.0                       # the second temperature, inward from the corner's own
SETTLE_TOLERANCE = 0.01
SWING_WINDOW = 5e-9               # the swing and the frequency are read over the hold's last 5 ns
KICK_TIME = 0.2e-9
# Reads after WAKE's nudge at the away temperature: the tail code either side of the search's, then each parked
# half moved between reads of the held state. The tail settles within 10 ns and a half within 4 ns.
SIDE_TAIL = 10e-9
SIDE_HALF = 5e-9
SIDE_WINDOW = 2e-9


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


def side_segments(code):
    """Segments of the away deck: the search's tail code, one code up, one down, the code again, then the low and
    the acquisition half each moved off its parked level between reads."""
    codes = [code, min(code + 1, 15), max(code - 1, 0), code]
    segments = [({f"tail{bit}": (value >> bit) & 1 for bit in range(4)}, SIDE_TAIL) for value in codes]
    for half in ("pla", "paa"):
        segments += [(PARKED | {half: 0}, SIDE_HALF), (dict(PARKED), SIDE_HALF)]
    return codes, segments


def side_reads(search, codes):
    """Frequency and swing at the end of each side segment, the tail step (Hz a code), the swing ratio a code,
    and the rise of each half (Hz) from the mean of the reads either side of it."""
    time, difference = search["time"], search["difference"]
    middles, amplitudes = measure.cycle_amplitudes(time, difference)
    reads = []
    for begin, end in search["segments"]:
        inside = (middles >= end - SIDE_WINDOW) & (middles <= end)
        if np.count_nonzero(inside) < 5:
            raise BenchFailure("fewer than five oscillator cycles in a side read's window")
        reads.append((measure.window_frequency(time, difference, end - SIDE_WINDOW, end),
                      float(np.mean(amplitudes[inside])) / 2))
    frequencies = [read[0] for read in reads]
    swings = [read[1] for read in reads]
    span = codes[1] - codes[2]
    if span <= 0:
        raise BenchFailure("the tail code has no neighbour to read")
    held = 0.5 * (frequencies[0] + frequencies[3])
    tail_step = (frequencies[1] - frequencies[2]) / span
    swing_ratio = (swings[1] / swings[2]) ** (1 / span)
    # Each half is on when parked, so its rise is the held reads less the read with it off
    low = 0.5 * (frequencies[3] + frequencies[5]) - frequencies[4]
    acquisition = 0.5 * (frequencies[5] + frequencies[7]) - frequencies[6]
    # A larger tail code lowers the frequency on the schematic, so only the step's size is checked
    if low <= 0 or acquisition <= 0 or not 1e6 < abs(tail_step) < 50e6 or swing_ratio <= 1:
        raise BenchFailure(f"a side read moved the wrong way: halves {low / 1e6:.4f} and {acquisition / 1e6:.4f} MHz, "
                           f"tail {tail_step / 1e6:.3f} MHz and swing {swing_ratio:.4f} a code")
    return {"codes": codes, "frequency_hz": frequencies, "swing_v": swings, "held_hz": held,
            "held_swing_v": 0.5 * (swings[0] + swings[3]), "tail_step_hz": tail_step, "swing_ratio": swing_ratio,
            "low_half_hz": low, "acquisition_half_hz": acquisition}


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
    codes, segments = side_segments(here["code"])
    search_away, _, detector = parallel([
        (partial(tail_search, single=True, then=segments),
         (corner, "tail_search_away", START_COARSE, START_FINE, here["code"], away_temperature)),
        (tuning, (corner, here["code"])),
        (detector_figures, (corner,)),
    ], workers=2)
    away = swing_figures(search_away)
    side = side_reads(search_away, codes)
    drift = (away["frequency_hz"] - here["frequency_hz"]) / (away_temperature - corner.temp)
    record = {"corner": corner.name, "start_codes": [START_COARSE, START_FINE], "drift_hz_per_c": drift,
              "temperatures": {str(corner.temp): here, str(away_temperature): away}, "side": side,
              "detector": detector}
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
    print(f"tail_step_mhz = {side['tail_step_hz'] / 1e6:.3f}")
    print(f"swing_ratio_per_code = {side['swing_ratio']:.4f}")
    print(f"low_half_mhz = {side['low_half_hz'] / 1e6:.4f}")
    print(f"acquisition_half_mhz = {side['acquisition_half_hz'] / 1e6:.4f}")
    print(f"detector_offset_ps = {detector['offset_s'] * 1e12:.3f}")
    print(f"detector_hysteresis_ps = {detector['hysteresis_s'] * 1e12:.3f}")
    print(f"retime_delay_ns = {detector['retime_s'] * 1e9:.3f}")
    return record


def model_with_runs(corner):
    """The model bench and the restart bench, followed by the model's own runs at the corner (make model-runs),
    whose dividers restart as that bench fits them. A model run that fails leaves its rows without a figure, and
    the bank rows that the tuning has printed still stand."""
    record = model(corner)
    record["restart"] = restart(corner)
    try:
        model_runs.model_bench_runs(corner, json.loads((corner.folder / "tuning.json").read_text()), record)
    except BenchFailure as failure:
        print(f"# model runs failed: {failure}")
