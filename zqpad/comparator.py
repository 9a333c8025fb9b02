"""Threshold and recovery figures of the comparator bench."""

import os
import sys
from pathlib import Path

from .waveform import WaveformError, crossings, read, value_at

LEAD = 1e-9
MIN_SEARCH = 10
MIN_CASES = 4
SEARCH, EXPECT_HIGH, EXPECT_LOW = 1, 2, 3
PAIRS = {"a": ("v(en_a)", "v(zq)", "v(tap_hi)"), "b": ("v(en_b)", "v(mid)", "v(tap_lo)")}


def decisions(trace):
    """One record a strobe: pair, input less tap before the strobe, mark, and the decision the logic reads.

    The decision is read just before the next rising strobe edge, where the search logic samples it.
    """
    level = 0.5 * max(trace["v(strobe)"])
    falls = crossings(trace.time, trace["v(strobe)"], level, "fall")
    rises = crossings(trace.time, trace["v(strobe)"], level, "rise")
    records = []
    for fall in falls:
        when = fall - LEAD
        mark = round(value_at(trace.time, trace["v(mark)"], when))
        if mark not in (0, SEARCH, EXPECT_HIGH, EXPECT_LOW):
            raise WaveformError(f"{trace.source}: mark {mark} at {fall:.4g} s is not a case")
        active = [pair for pair, (enable, _, _) in PAIRS.items() if value_at(trace.time, trace[enable], when) > level]
        if len(active) != 1:
            if mark:
                raise WaveformError(f"{trace.source}: {len(active)} pairs enabled at the marked strobe at {fall:.4g} s")
            continue
        pair = active[0]
        _, node, tap = PAIRS[pair]
        later = [rise for rise in rises if rise > fall]
        if not later:
            if mark:
                raise WaveformError(f"{trace.source}: the run ends before the decision of the strobe at {fall:.4g} s is read")
            continue
        records.append({
            "time": fall,
            "pair": pair,
            "mark": mark,
            "input": value_at(trace.time, trace[node], when) - value_at(trace.time, trace[tap], when),
            "decision": value_at(trace.time, trace["v(cmp)"], later[0] - LEAD) > level,
        })
    return records


def threshold(points):
    """The input at which the decisions step from low to high, from (input, decision) pairs.

    The step is placed where it disagrees with the fewest decisions. Ties are averaged, so
    chatter near the threshold centres the estimate rather than biasing it.
    """
    if len(points) < MIN_SEARCH:
        raise WaveformError(f"a search of {len(points)} strobes is too short")
    ordered = sorted(points)
    inputs = [value for value, _ in ordered]
    highs = [decision for _, decision in ordered]
    if all(highs) or not any(highs):
        raise WaveformError(f"the decision never flips between {inputs[0] * 1e3:.3f} and {inputs[-1] * 1e3:.3f} mV")

    # Count disagreements for every split
    below_high = 0
    above_low = highs.count(False)
    best, splits = None, []
    for split in range(1, len(ordered)):
        below_high += highs[split - 1]
        above_low -= not highs[split - 1]
        errors = below_high + above_low
        if best is None or errors < best:
            best, splits = errors, [split]
        elif errors == best:
            splits.append(split)

    # Reject decisions that do not step upwards
    if best > len(ordered) // 4:
        raise WaveformError(f"{best} of {len(ordered)} decisions disagree with a step from low to high")

    steps = [(inputs[split - 1] + inputs[split]) / 2 for split in splits]
    return sum(steps) / len(steps)


def offsets(records):
    """Threshold of each pair against its tap in mV, and the larger absolute of the two."""
    results = {}
    for pair in PAIRS:
        search = [(record["input"], record["decision"]) for record in records
                if record["pair"] == pair and record["mark"] == SEARCH]
        try:
            results[f"offset_{pair}_mv"] = threshold(search) * 1e3
        except WaveformError as problem:
            raise WaveformError(f"pair {pair.upper()}: {problem}") from None
    results["offset_mv"] = max(abs(results[f"offset_{pair}_mv"]) for pair in PAIRS)
    return results


def recovery(records):
    """Wrong decisions on the marked cases of each pair, and their total."""
    results = {}
    errors = 0
    for pair in PAIRS:
        cases = [record for record in records if record["pair"] == pair and record["mark"] in (EXPECT_HIGH, EXPECT_LOW)]
        if len(cases) < MIN_CASES:
            raise WaveformError(f"pair {pair.upper()} has {len(cases)} recovery cases, fewer than {MIN_CASES}")
        wrong = [case for case in cases if case["decision"] != (case["mark"] == EXPECT_HIGH)]
        for case in wrong:
            print(f"pair {pair.upper()} wrong at {case['time'] * 1e9:.0f} ns, input {case['input'] * 1e3:+.3f} mV",
                  file=sys.stderr)
        results[f"recovery_errors_{pair}"] = len(wrong)
        results[f"recovery_cases_{pair}"] = len(cases)
        errors += len(wrong)
    results["recovery_errors"] = errors
    return results


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m zqpad.comparator [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading the comparator waveforms in {folder}", file=sys.stderr)
    try:
        records = decisions(read(folder / "comparator.txt"))
    except WaveformError as problem:
        print(f"zqpad: {problem}", file=sys.stderr)
        return 1

    # Print each group that can be measured
    # A group that cannot be measured prints no figure, so its rows fail while the other
    # group is still judged. The exit status stays 0 because signoff drops every figure of
    # a run whose post step fails.
    results = {}
    for part in (offsets, recovery):
        try:
            results.update(part(records))
        except WaveformError as problem:
            print(f"zqpad: {problem}", file=sys.stderr)
    if not results:
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
