"""Known-answer, ordering and bad-input tests of the comparator figures."""

import pytest

from zqpad import comparator
from zqpad.waveform import Trace, WaveformError, read

VDD = 1.8
PERIOD = 100e-9
STEP = 1e-9
TAP_HI = 1.66
TAP_LO = 1.63
SEARCH_CYCLES = 16
SPAN = 16e-3
CASES = [(-0.2, 0), (0.002, 2), (0.2, 0), (-0.002, 3), (-0.2, 0), (-0.2, 0), (0.002, 2), (0.2, 0), (-0.002, 3)]


def schedule():
    """Cycles as (pair, input, mark): a search and the cases for pair A, then the same for pair B.

    The input of a search cycle is None, because it follows the decisions before it.
    """
    cycles = [("a", -SPAN, 0)] * 3
    for pair in ("a", "b"):
        cycles += [(pair, None, 1)] * SEARCH_CYCLES
        cycles += [(pair, value, mark) for value, mark in CASES]
    return cycles


def search_inputs(cycles, decide):
    """Inputs and decisions of every cycle, with each search bisecting towards the threshold as the deck does."""
    inputs, decisions, previous = [], [], False
    trial, step, searching = 0.0, SPAN / 2, None
    for pair, value, mark in cycles:
        if value is None:
            if searching != pair:
                trial, step, searching = 0.0, SPAN / 2, pair
            value = trial
        else:
            searching = None
        previous = decide(pair, value, previous)
        if searching:
            trial += -step if previous else step
            step /= 2
        inputs.append(value)
        decisions.append(previous)
    return inputs, decisions


def edge(t, at, before, after, ramp=0.5e-9):
    if t <= at:
        return before
    if t >= at + ramp:
        return after
    return before + (after - before) * (t - at) / ramp


def bench_trace(decide, cycles=None):
    """A trace as the deck writes it; decide(pair, input, previous) gives each decision.

    Cycle k starts with the rising strobe edge at (k + 1) periods, its input and enables change
    2 ns later, the strobe falls at mid-cycle and the decision settles 1 ns after the fall.
    """
    cycles = schedule() if cycles is None else cycles
    inputs, decisions = search_inputs(cycles, decide)
    cycles = [(pair, value, mark) for (pair, _, mark), value in zip(cycles, inputs)]

    columns = {name: [] for name in ("time", "v(strobe)", "v(cmp)", "v(zq)", "v(tap_hi)", "v(mid)", "v(tap_lo)",
                                     "v(en_a)", "v(en_b)", "v(mark)")}
    stop = (len(cycles) + 1.6) * PERIOD
    for index in range(int(round(stop / STEP)) + 1):
        t = index * STEP
        cycle = int(t // PERIOD) - 1
        start = (cycle + 1) * PERIOD
        phase = t - start
        active = cycle if phase >= 2e-9 else cycle - 1
        if active < 0:
            pair, value, mark = "", 0.0, 0
        elif active >= len(cycles):
            pair, value, mark = cycles[-1][0], cycles[-1][1], 0
        else:
            pair, value, mark = cycles[active]

        strobe = edge(phase, PERIOD / 2, VDD, 0.0) if cycle >= 0 else 0.0
        settled = cycle if phase >= PERIOD / 2 + 1e-9 else cycle - 1
        decision = decisions[settled] if 0 <= settled < len(decisions) else False

        columns["time"].append(t)
        columns["v(strobe)"].append(strobe)
        columns["v(cmp)"].append(VDD if decision else 0.0)
        columns["v(zq)"].append(TAP_HI + value if pair == "a" else 0.0)
        columns["v(tap_hi)"].append(TAP_HI)
        columns["v(mid)"].append(TAP_LO + value if pair == "b" else 0.0)
        columns["v(tap_lo)"].append(TAP_LO)
        columns["v(en_a)"].append(VDD if pair == "a" else 0.0)
        columns["v(en_b)"].append(VDD if pair == "b" else 0.0)
        columns["v(mark)"].append(float(mark))
    return Trace(columns, "synthetic")


def ideal(offset_a, offset_b):
    return lambda pair, value, previous: value > (offset_a if pair == "a" else offset_b)


def measure(trace):
    records = comparator.decisions(trace)
    return {**comparator.offsets(records), **comparator.recovery(records)}


def test_offsets_known_answer():
    print("comparator: thresholds of +1.5432 and -0.7071 mV")
    figures = measure(bench_trace(ideal(1.5432e-3, -0.7071e-3)))
    assert figures["offset_a_mv"] == pytest.approx(1.5432, abs=0.002)
    assert figures["offset_b_mv"] == pytest.approx(-0.7071, abs=0.002)
    assert figures["offset_mv"] == pytest.approx(1.5432, abs=0.002)
    assert figures["recovery_errors"] == 0
    assert figures["recovery_cases_a"] == 4 and figures["recovery_cases_b"] == 4


@pytest.mark.parametrize("offset_a, offset_b", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_offset_worst_in_both_orders(offset_a, offset_b):
    print(f"comparator: worst of {offset_a * 1e3:+.1f} and {offset_b * 1e3:+.1f} mV")
    figures = measure(bench_trace(ideal(offset_a, offset_b)))
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.002)


def test_search_reaches_a_microvolt():
    print("comparator: bisection brackets a threshold of -11.1234 mV within 1 uV")
    inputs, decisions = search_inputs(schedule(), ideal(-11.1234e-3, 0.0))
    points = [(value, decision) for (pair, _, mark), value, decision in zip(schedule(), inputs, decisions)
              if pair == "a" and mark == 1]
    assert len(points) == SEARCH_CYCLES
    below = max(value for value, decision in points if not decision)
    above = min(value for value, decision in points if decision)
    assert 0 < above - below <= 1e-6
    assert comparator.threshold(points) == pytest.approx(-11.1234e-3, abs=1e-6)


def test_recovery_counts_memory_of_one_pair():
    print("comparator: pair B repeats its last decision below 3 mV")

    def sticky_b(pair, value, previous):
        if pair == "b" and abs(value) < 3e-3 and abs(value) > 1e-3:
            return previous
        return value > 0

    figures = measure(bench_trace(sticky_b))
    assert figures["recovery_errors_a"] == 0
    assert figures["recovery_errors_b"] == 4
    assert figures["recovery_errors"] == 4


def test_recovery_reads_the_settled_decision():
    print("comparator: decision read before the next rising edge, not at the strobe")
    trace = bench_trace(ideal(0.0, 0.0))
    records = comparator.decisions(trace)
    cases = [record for record in records if record["mark"] in (comparator.EXPECT_HIGH, comparator.EXPECT_LOW)]
    assert [record["decision"] for record in cases] == [True, False, True, False] * 2
    assert [round(record["input"] * 1e3, 3) for record in cases] == [2.0, -2.0, 2.0, -2.0] * 2


def test_reversed_pair_fails():
    print("comparator: a pair that decides the wrong way round")
    trace = bench_trace(lambda pair, value, previous: value < 0 if pair == "b" else value > 0)
    records = comparator.decisions(trace)
    with pytest.raises(WaveformError, match="pair B"):
        comparator.offsets(records)
    assert comparator.recovery(records)["recovery_errors_b"] == 4


def test_search_without_flip_fails():
    print("comparator: threshold beyond the reach of the search")
    with pytest.raises(WaveformError, match="never flips"):
        measure(bench_trace(ideal(20e-3, 0.0)))
    with pytest.raises(WaveformError, match="never flips"):
        measure(bench_trace(ideal(0.0, -17e-3)))


def test_too_few_cases_fail():
    print("comparator: pair B without its cases")
    cycles = [cycle for cycle in schedule() if not (cycle[0] == "b" and cycle[2] in (2, 3))]
    with pytest.raises(WaveformError, match="recovery cases"):
        comparator.recovery(comparator.decisions(bench_trace(ideal(0.0, 0.0), cycles)))


def test_missing_vector_fails():
    print("comparator: trace without the case marks")
    trace = bench_trace(ideal(0.0, 0.0))
    del trace.columns["v(mark)"]
    with pytest.raises(WaveformError, match="v\\(mark\\)"):
        comparator.decisions(trace)


def test_missing_file_fails(tmp_path):
    print("comparator: no waveform file")
    assert comparator.main(["comparator", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    print("comparator: garbled waveform file")
    (tmp_path / "comparator.txt").write_text("time v(strobe)\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(WaveformError, match="not numeric"):
        read(tmp_path / "comparator.txt")
    assert comparator.main(["comparator", str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    print("comparator: figures through the file and the command line")
    trace = bench_trace(ideal(0.5e-3, -0.5e-3))
    names = list(trace.columns)
    rows = zip(*trace.columns.values())
    (tmp_path / "comparator.txt").write_text(
        " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    assert comparator.main(["comparator", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["offset_mv"]) == pytest.approx(0.5, abs=0.002)
    assert printed["recovery_errors"] == "0"


def test_main_keeps_recovery_without_offset(tmp_path, capsys):
    print("comparator: reversed pair B prints its recovery count and no offset")
    trace = bench_trace(lambda pair, value, previous: value < 0 if pair == "b" else value > 0)
    names = list(trace.columns)
    rows = zip(*trace.columns.values())
    (tmp_path / "comparator.txt").write_text(
        " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    assert comparator.main(["comparator", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert "offset_mv" not in printed and "offset_b_mv" not in printed
    assert printed["recovery_errors"] == "4"


def test_short_search_fails():
    print("comparator: a search of 8 strobes")
    points = [(value * 1e-3, value > 0.3) for value in (0.0, 8.0, 4.0, 2.0, 1.0, 0.5, 0.25, 0.375)]
    with pytest.raises(WaveformError, match="too short"):
        comparator.threshold(points)


def test_stuck_search_fails():
    print("comparator: a search whose trial never moves")
    with pytest.raises(WaveformError, match="never flips"):
        comparator.threshold([(0.0, False)] * 16)
