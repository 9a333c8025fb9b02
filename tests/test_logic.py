"""Known-answer, ordering and bad-input tests of the logic bench, reset test and flow readers."""

import importlib.util
import shutil
import subprocess

import pytest

from zqpad import flow, logic

ROOT = logic.ROOT
CASES = ROOT / "tests" / "cases"


def fixture(name):
    return (CASES / name).read_text()


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_logic_cases", ROOT / "scripts" / "gen_logic_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Cases

def test_cases_match_the_model():
    print("regenerating the logic cases from model.equations")
    files, _ = load_generator().render()
    stale = [path.name for path, text in files.items() if not path.is_file() or path.read_text() != text]
    assert not stale, f"rerun scripts/gen_logic_cases.py: {stale}"


def test_recal_cases_move_the_codes_and_fail_at_an_end():
    generator = load_generator()
    for name, conditions in generator.recal_cases().items():
        start, moved, failing = (generator.search(p) for p in conditions)
        assert (moved.code_pu, moved.code_pd) != (start.code_pu, start.code_pd), name
        assert not start.cal_err and not moved.cal_err, name
        assert {failing.code_pu, failing.code_pd} & {0, 31}, name
    start, moved, _ = (generator.search(p) for p in generator.recal_cases()["recal_tt_every_bit"])
    assert (start.code_pu ^ moved.code_pu, start.code_pd ^ moved.code_pd) == (31, 31)


def test_offset_cases_sit_near_a_code_boundary():
    generator = load_generator()
    cases = generator.all_cases()
    for name in ("tt_offset_a_pos", "tt_offset_a_neg", "tt_offset_b_pos", "tt_offset_b_neg"):
        p, _, _ = cases[name]
        offset = p.v_os_a or p.v_os_b
        assert 0.005 < abs(offset) < 0.05, name
    assert cases["tt_offset_a_pos"][0].v_os_a > 0 > cases["tt_offset_a_neg"][0].v_os_a
    assert cases["tt_offset_b_pos"][0].v_os_b > 0 > cases["tt_offset_b_neg"][0].v_os_b


# Logic bench output

def test_logic_counts_failures_and_names_cases():
    failures, failed, count = logic.parse_logic(fixture("logic_bench_output.log"))
    assert (failures, count) == (4, 4)
    assert failed == ["tt_offset_b_pos", "tt_pd_at_31"]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("failures = 4", "failures = four"),
    lambda text: text.replace("failures = 4", "failures = 3"),
    lambda text: text.replace("case tt_zq_open: 0 failures\n", ""),
    lambda text: text.replace("case tt_zq_open\n", "case tt\n"),
    lambda text: text + "vvp: unexpected message\n",
    lambda text: text.split("cases = 4")[0],
    lambda text: "",
])
def test_logic_rejects_garbled_output(change):
    with pytest.raises(logic.LogicError):
        logic.parse_logic(change(fixture("logic_bench_output.log")))


def test_logic_rejects_missing_index(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.case_files(tmp_path / "logic_index.txt")


def test_logic_rejects_missing_case(tmp_path):
    index = tmp_path / "logic_index.txt"
    index.write_text(logic.HEADER + "\nlogic_tt.txt\n")
    with pytest.raises(logic.LogicError, match="missing case file"):
        logic.case_files(index)


def test_logic_bench_exits_without_figure_on_missing_case(tmp_path, monkeypatch, capsys):
    index = tmp_path / "logic_index.txt"
    index.write_text(logic.HEADER + "\nlogic_tt.txt\n")
    monkeypatch.setattr(logic, "CASE_INDEX", index)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic"]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_logic_bench_fails_on_garbled_case(tmp_path, monkeypatch, capsys):
    case = fixture("logic_tt.txt").replace("k_hi 0.5045", "k_hi")
    (tmp_path / "logic_tt.txt").write_text(case)
    index = tmp_path / "logic_index.txt"
    index.write_text(logic.HEADER + "\nlogic_tt.txt\n")
    monkeypatch.setattr(logic, "CASE_INDEX", index)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic"]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_logic_bench_fails_on_case_without_power_up_cycle(tmp_path, monkeypatch, capsys):
    case = fixture("logic_tt.txt").replace("power_up_cycle 3\n", "")
    (tmp_path / "logic_tt.txt").write_text(case)
    index = tmp_path / "logic_index.txt"
    index.write_text(logic.HEADER + "\nlogic_tt.txt\n")
    monkeypatch.setattr(logic, "CASE_INDEX", index)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic"]) != 0
    assert "failures =" not in capsys.readouterr().out


@pytest.mark.parametrize("change", [
    lambda text: text.replace("recal\n", "recalibration\n", 1),
    lambda text: text.replace("cal_err 1\n", "cal_err 0\n"),
    lambda text: text.rsplit("recal\n", 1)[0] + "end\n",
    lambda text: text.replace("end\n", ""),
])
def test_logic_bench_fails_on_garbled_recal_case(tmp_path, monkeypatch, capsys, change):
    case = change(fixture("logic_recal_tt_every_bit.txt"))
    (tmp_path / "logic_recal_tt_every_bit.txt").write_text(case)
    index = tmp_path / "logic_index.txt"
    index.write_text(logic.HEADER + "\nlogic_recal_tt_every_bit.txt\n")
    monkeypatch.setattr(logic, "CASE_INDEX", index)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic"]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_logic_bench_passes_the_search_logic(tmp_path, monkeypatch, capsys):
    print("running the logic bench on rtl/zq_search.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic"]) == 0
    assert "failures = 0" in capsys.readouterr().out


def test_logic_bench_catches_unflipped_keep_sense(tmp_path, monkeypatch, capsys):
    print("running the logic bench on the keep-sense fault")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/keep_sense_pd.patch")],
                   cwd=tmp_path, check=True)
    monkeypatch.setattr(logic, "RTL", tmp_path / "rtl" / "zq_search.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic"]) == 0
    output = capsys.readouterr().out
    assert "failures = 0" not in output
    assert "failing case: tt_offset_b_pos" in output


def test_logic_bench_catches_recalibration_that_ignores_oe(tmp_path, monkeypatch, capsys):
    print("running the logic bench on the ignored oe abort fault")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/recal_abort_oe_ignored.patch")],
                   cwd=tmp_path, check=True)
    monkeypatch.setattr(logic, "RTL", tmp_path / "rtl" / "zq_search.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic"]) == 0
    output = capsys.readouterr().out
    assert "failures = 0" not in output
    assert "failing case: recal_tt_every_bit" in output
    assert "failing case: tt\n" not in output


def changed_logic(tmp_path, monkeypatch, old, new):
    """Run the logic bench on a copy of the search logic with one text replaced."""
    text = (ROOT / "rtl" / "zq_search.sv").read_text()
    assert text.count(old) == 1, f"{old!r} is not in the search logic once"
    changed = tmp_path / "zq_search.sv"
    changed.write_text(text.replace(old, new))
    monkeypatch.setattr(logic, "RTL", changed)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic"]) == 0


def test_logic_bench_catches_release_without_synchroniser(tmp_path, monkeypatch, capsys):
    print("running the logic bench on a search released straight from its reset inputs")
    changed_logic(tmp_path, monkeypatch, "posedge clk or negedge release_n) begin\n    if (!release_n)",
                  "posedge clk or negedge reset_n) begin\n    if (!reset_n)")
    output = capsys.readouterr().out
    assert "failures = 0" not in output
    assert "failing case: tt" in output


def test_logic_bench_catches_single_flop_release(tmp_path, monkeypatch, capsys):
    print("running the logic bench on a one-flop release")
    changed_logic(tmp_path, monkeypatch, "release_n     <= release_first;", "release_n     <= 1'b1;")
    assert "failures = 0" not in capsys.readouterr().out


def test_logic_bench_catches_ignored_clock_loss(tmp_path, monkeypatch, capsys):
    print("running the logic bench on a search that ignores clk_lost")
    changed_logic(tmp_path, monkeypatch, "assign reset_n = rst_n & !clk_lost;", "assign reset_n = rst_n;")
    assert "failures = 0" not in capsys.readouterr().out


# Reset test output

def test_reset_counts_unknown_outputs():
    assert logic.parse_reset(fixture("logic_reset_output.log")) == 3


@pytest.mark.parametrize("change", [
    lambda text: text.replace("unknown_outputs = 3", "unknown_outputs = x"),
    lambda text: text.replace("unknown_outputs = 3\n", ""),
    lambda text: text.replace("unknown_at_power_on = 29", "unknown_at_power_on = 0"),
    lambda text: text.replace("unknown_outputs = 3", "unknown_outputs = 30"),
    lambda text: text + "unknown_outputs = 0\n",
    lambda text: "",
])
def test_reset_rejects_garbled_output(change):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(change(fixture("logic_reset_output.log")))


def test_reset_test_passes_the_search_logic(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["reset"]) == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out


# Flow reports

def test_flow_picks_worst_slack_with_slow_worse():
    assert flow.parse_slack(fixture("logic_flow_slack_slow_worse.rpt")) == (5.125, 0.0924)


def test_flow_picks_worst_slack_with_fast_worse():
    assert flow.parse_slack(fixture("logic_flow_slack_fast_worse.rpt")) == (5.125, 0.0924)


def test_flow_slack_ignores_line_order():
    lines = fixture("logic_flow_slack_slow_worse.rpt").splitlines()
    assert flow.parse_slack("\n".join(reversed(lines))) == (5.125, 0.0924)


def test_flow_keeps_negative_slack():
    text = fixture("logic_flow_slack_slow_worse.rpt").replace("hold_slack_ns slow 0.4425", "hold_slack_ns slow -0.2000")
    assert flow.parse_slack(text) == (5.125, -0.2)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("5.1250", "5.1x"),
    lambda text: text.replace("5.1250", "nan"),
    lambda text: text.replace("8.9529", "1e+30"),
    lambda text: text.replace("hold_slack_ns fast 0.0924\n", ""),
    lambda text: text.replace("setup_slack_ns slow", "setup slack slow"),
    lambda text: text + "setup_slack_ns slow 1.0\n",
    lambda text: "",
])
def test_flow_rejects_garbled_slack(change):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(change(fixture("logic_flow_slack_slow_worse.rpt")))


def test_flow_reads_violations():
    assert flow.parse_route_violations(fixture("logic_flow_route.json")) == 2
    assert flow.parse_drc_count(fixture("logic_flow_drc_count.rpt")) == 7


@pytest.mark.parametrize("text", ["", "{", "[]", '{"detailedroute__route__drc_errors__iter:0": 3}',
                                  '{"detailedroute__route__drc_errors": "0"}'])
def test_flow_rejects_garbled_route_metrics(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(text)


@pytest.mark.parametrize("text", ["", "seven", "-1", "7 8"])
def test_flow_rejects_garbled_drc_count(text):
    with pytest.raises(flow.FlowError):
        flow.parse_drc_count(text)


def test_flow_rejects_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read_report(tmp_path / "7_slack.rpt")


def test_flow_exits_without_figures_when_the_flow_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() != 0
    assert "slack_ns =" not in capsys.readouterr().out
