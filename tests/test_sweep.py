"""Known-answer and bad-input tests of the ripple sweep"""

import math
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from model import sweep
from model.equations import Parameters, impedance, midpoint_voltage, search, zq_voltage
from model.sweep import SweepError

CASES = Path(__file__).resolve().parent / "cases"
G_SUB = 1 / 5600
VDDIO = 3.3
DV = sweep.STROBE_STEP


def exact_offset(voltage, ratio):
    """An offset that puts ratio times VDDIO plus the offset exactly on the given voltage."""
    offset = voltage - ratio * VDDIO
    for _ in range(64):
        if ratio * VDDIO + offset == voltage:
            return offset
        offset = math.nextafter(offset, math.inf if ratio * VDDIO + offset < voltage else -math.inf)
    raise AssertionError(f"no offset reaches {voltage!r} exactly")


def pull_up_on_boundary(**changes):
    """Upper threshold exactly on ZQ at code 16, the boundary between codes 15 and 16."""
    probe = Parameters(vddio=VDDIO, r_zq=200, g_sub=G_SUB, k_hi=0.5, k_lo=0.5)
    return Parameters(vddio=VDDIO, r_zq=200, g_sub=G_SUB, k_hi=0.5, k_lo=0.4955,
                      v_os_a=exact_offset(zq_voltage(probe, 16), 0.5), **changes)


def pull_down_on_boundary(**changes):
    """Pull-up centred on code 16 and the lower threshold exactly on the midpoint at pull-down code 16."""
    probe = Parameters(vddio=VDDIO, r_zq=200, g_sub=G_SUB, k_hi=0.5, k_lo=0.5)
    k_hi = (zq_voltage(probe, 16) + zq_voltage(probe, 17)) / 2 / VDDIO
    return Parameters(vddio=VDDIO, r_zq=200, g_sub=G_SUB, k_hi=k_hi, k_lo=0.5,
                      v_os_b=exact_offset(midpoint_voltage(probe, 16, 16), 0.5), **changes)


# ---------------------------------------------------------------- known answers

def test_pull_up_boundary_flips_under_plus_dv_and_not_under_minus_dv():
    p = pull_up_on_boundary(a_a=0.01)
    assert search(p).code_pu == 15
    assert sweep.ripple_codes(p, 0.01, 0.0, DV)[0] == 16
    assert sweep.ripple_codes(p, 0.01, 0.0, -DV)[0] == 15


def test_pull_up_boundary_follows_the_sign_of_a_a():
    p = pull_up_on_boundary(a_a=-0.01)
    assert sweep.ripple_codes(p, -0.01, 0.0, DV)[0] == 15
    assert sweep.ripple_codes(p, -0.01, 0.0, -DV)[0] == 16


def test_pull_down_boundary_flips_under_plus_dv_and_not_under_minus_dv():
    p = pull_down_on_boundary()
    quiet = search(p)
    assert (quiet.code_pu, quiet.code_pd) == (16, 15)
    assert sweep.ripple_codes(p, 0.0, -0.01, DV) == (16, 16)
    assert sweep.ripple_codes(p, 0.0, -0.01, -DV) == (16, 15)
    assert sweep.ripple_codes(p, 0.0, 0.01, DV) == (16, 15)
    assert sweep.ripple_codes(p, 0.0, 0.01, -DV) == (16, 16)


def test_ripple_below_the_margin_moves_no_code():
    # Half an LSB from the boundary is about 14 mV, far above 0.01 V/V times 5 mV
    p = pull_up_on_boundary()
    p = replace(p, k_hi=p.k_hi + 0.5 * sweep.node_lsb(p, 16, 16)[0] / VDDIO)
    for dv in (DV, -DV):
        assert sweep.ripple_codes(p, 0.01, 0.01, dv) == sweep.ripple_codes(p, 0.01, 0.01, 0.0)


def test_node_lsb_at_code_16():
    p = Parameters(vddio=VDDIO, r_zq=200, g_sub=G_SUB, k_hi=0.5, k_lo=0.5)
    zq_step, mid_step = sweep.node_lsb(p, 16, 16)
    assert zq_step == pytest.approx(VDDIO * (29 / 28) / (1 + 29 / 28) - VDDIO / 2, rel=1e-12)
    assert mid_step == pytest.approx(VDDIO * (28 / 56 - 28 / 57), rel=1e-12)
    assert 0.028 < zq_step < 0.030


def test_shifted_moves_both_taps_by_their_own_lsb():
    p = Parameters(vddio=VDDIO, r_zq=200, g_sub=G_SUB, k_hi=0.5045, k_lo=0.4955)
    moved = sweep.shifted(p, 0.3, (0.03, 0.02))
    assert (moved.k_hi - p.k_hi) * VDDIO == pytest.approx(0.009, rel=1e-9)
    assert (moved.k_lo - p.k_lo) * VDDIO == pytest.approx(0.006, rel=1e-9)
    assert sweep.shifted(p, -0.3, (0.03, 0.02)).k_hi < p.k_hi


def test_sweep_finds_the_boundary_and_its_shift():
    p = pull_up_on_boundary(a_a=0.01)
    result = sweep.sweep_corner(p, 0.0, 0.0, fractions=(-0.1, 0.0, 0.1), grid=False)
    by_fraction = {row["fraction"]: row for row in result["rows"]}
    assert max(shift["pu"] for shift in by_fraction[0.0]["shifts"]) == 1
    assert max(shift["pu"] for shift in by_fraction[0.1]["shifts"]) == 0
    assert max(shift["pu"] for shift in by_fraction[-0.1]["shifts"]) == 0
    assert by_fraction[0.0]["margin"] == 0.0
    summary = sweep.summarize(result)
    assert summary["shift_pu"] == 1 and not summary["miss"]


def test_ratio_sweep_spans_one_lsb_of_impedance():
    # Threshold mid-code and no supply term, so every run ends at codes 16, 16
    p = replace(pull_up_on_boundary(), k_hi=0.5 + 0.5 * 0.0289 / VDDIO, g_sub_pd=G_SUB, k_lo=0.4955)
    result = sweep.sweep_corner(p, 0.002, -0.001, fractions=(-0.3, 0.0, 0.3))
    assert {row["quiet"] for row in result["rows"]} == {(16, 16)}
    summary = sweep.summarize(result)
    assert summary["r_pu"][0] == pytest.approx(impedance(16, G_SUB, 0.002 + 0.5 / 28), rel=1e-12)
    assert summary["r_pu"][1] == pytest.approx(impedance(16, G_SUB, 0.002 - 0.5 / 28), rel=1e-12)
    assert summary["r_pd"][1] / summary["r_pd"][0] == pytest.approx((1 - 0.001 + 0.5 / 28) / (1 - 0.001 - 0.5 / 28), rel=1e-12)


# ---------------------------------------------------------------- worst and verdict

def rows_with(shifts):
    return [{"shifts": [{"kind": "fit", "pu": pu, "pd": pd}], "r_pu": (50.0, 50.0), "r_pd": (50.0, 50.0),
             "quiet": (16, 16), "margin": 0.001} for pu, pd in shifts]


def test_worst_shift_in_both_orders():
    for order in ([(0, 1), (2, 0)], [(2, 0), (0, 1)]):
        rows = rows_with(order)
        assert sweep.worst_shift(rows, "pu")[1]["pu"] == 2
        assert sweep.worst_shift(rows, "pd")[1]["pd"] == 1


def test_a_shift_of_two_is_a_miss():
    rows = rows_with([(0, 0), (1, 2)])
    for shift in rows[1]["shifts"]:
        shift.update(code_pu=17, code_pd=18)
    for row in rows:
        for shift in row["shifts"]:
            shift.setdefault("code_pu", 16)
            shift.setdefault("code_pd", 16)
    summary = sweep.summarize({"rows": rows})
    assert summary["shift_pd"] == 2 and summary["miss"]
    rows[1]["shifts"][0]["pd"] = 1
    assert not sweep.summarize({"rows": rows})["miss"]


def test_impedance_range_in_both_orders():
    for first, second in (((48.0, 51.0), (49.0, 53.0)), ((49.0, 53.0), (48.0, 51.0))):
        rows = rows_with([(0, 0), (0, 0)])
        rows[0]["r_pu"], rows[1]["r_pu"] = first, second
        for row in rows:
            for shift in row["shifts"]:
                shift.update(code_pu=16, code_pd=16)
        assert sweep.summarize({"rows": rows})["r_pu"] == (48.0, 53.0)


def test_worst_shift_without_runs_fails():
    with pytest.raises(SweepError):
        sweep.worst_shift([{"shifts": []}], "pu")


# ---------------------------------------------------------------- supply terms

def test_supply_terms_resolved_to_one_step_run_their_bounds():
    # Two brackets of the bisection (2 x 1.953 uV) over the 100 mV step
    assert sweep.A_QUANTUM == pytest.approx(3.90625e-5, rel=1e-12)
    terms = sweep.supply_terms(-0.04e-3)
    assert [kind for kind, _ in terms] == ["fit", "bound", "bound"]
    assert [value for _, value in terms] == pytest.approx([-0.04e-3, -0.0790625e-3, -0.0009375e-3], abs=1e-12)
    assert [value for _, value in sweep.supply_terms(2e-6)] == pytest.approx([2e-6, -3.70625e-5, 4.10625e-5], abs=1e-12)
    assert sweep.supply_terms(-4.006e-3) == [("fit", -4.006e-3)]


# ---------------------------------------------------------------- model_fit output

def test_parser_reads_every_figure():
    figures = sweep.read_fit(CASES / "sweep_fit_good.log")
    assert figures["tap_hi_ratio"] == 0.5045
    assert figures["tap_lo_ratio"] == 0.4955
    assert figures["a_a_mv_per_v"] == -8.0
    assert figures["a_b_mv_per_v"] == 0.0
    assert figures["e_ratio_pd_pct"] == -0.2


@pytest.mark.parametrize("name", ["sweep_fit_garbled.log", "sweep_fit_truncated.log", "sweep_fit_nan.log"])
def test_parser_rejects_bad_output(name):
    with pytest.raises(SweepError):
        sweep.read_fit(CASES / name)


def test_parser_rejects_a_missing_log(tmp_path):
    with pytest.raises(SweepError):
        sweep.read_fit(tmp_path / "command.log")


def test_parser_rejects_repeated_and_disordered_figures():
    text = (CASES / "sweep_fit_good.log").read_text()
    with pytest.raises(SweepError):
        sweep.parse_fit(text + "tap_hi_ratio = 0.5\n", "repeated")
    with pytest.raises(SweepError):
        sweep.parse_fit(text.replace("tap_hi_ratio = 0.5045", "tap_hi_ratio = 0.49"), "disordered")
    with pytest.raises(SweepError):
        sweep.parse_fit("", "empty")


def test_failed_fit_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 1, "", "model: legs failed"))
    with pytest.raises(SweepError):
        sweep.run_fit("signoff/zq_driver.toml", "tt", tmp_path)


def test_fit_run_without_a_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "", ""))
    with pytest.raises(SweepError):
        sweep.run_fit("signoff/zq_driver.toml", "tt", tmp_path)


# ---------------------------------------------------------------- independent taps

def both_on_boundary(**changes):
    """Upper threshold on ZQ at code 16 and the lower threshold on the midpoint that the quiet codes meet."""
    p = pull_up_on_boundary(**changes)
    quiet_pu = search(p).code_pu
    probe = replace(p, k_lo=0.5, v_os_b=0.0)
    return replace(p, k_lo=0.5, v_os_b=exact_offset(midpoint_voltage(probe, quiet_pu, 16), 0.5))


def test_grid_of_one_point_on_both_boundaries_moves_the_pull_down_by_two():
    p = both_on_boundary(a_a=0.01, a_b=0.01)
    lsb = sweep.node_lsb(p, 16, 16)
    grid = sweep.tap_grid(p, lsb, points=1)
    assert (grid["worst_pu"], grid["worst_pd"]) == (1, 2)
    assert (grid["share_pu"], grid["share_pd"]) == (0.0, 1.0)


def test_grid_with_the_supply_terms_swapped_in_sign_finds_the_same_worst():
    p = both_on_boundary(a_a=-0.01, a_b=-0.01)
    grid = sweep.tap_grid(p, sweep.node_lsb(p, 16, 16), points=1)
    assert grid["worst_pd"] == 2


def test_grid_without_supply_terms_moves_no_code():
    p = both_on_boundary()
    grid = sweep.tap_grid(p, sweep.node_lsb(p, 16, 16), points=3)
    assert (grid["worst_pu"], grid["worst_pd"], grid["share_pd"]) == (0, 0, 0.0)


def test_grid_counts_the_share_of_positions():
    # Three positions a side, only the centre one sits on both boundaries
    p = both_on_boundary(a_a=0.01, a_b=0.01)
    grid = sweep.tap_grid(p, sweep.node_lsb(p, 16, 16), points=3)
    assert grid["worst_pd"] == 2
    assert grid["share_pd"] == pytest.approx(1 / 9)


def quotable_summary(shift_pu, shift_pd, grid_pu, grid_pd):
    grid = {"points": 200, "worst_pu": grid_pu, "worst_pd": grid_pd, "share_pu": 0.0, "share_pd": 2e-4}
    return {"shift_pu": shift_pu, "shift_pd": shift_pd, "grid": grid, "r_pu": (49.0, 51.0), "r_pd": (48.0, 52.0),
            "miss": max(shift_pu, shift_pd, grid_pu, grid_pd) > 1}


def test_quotable_names_the_grid_miss_and_not_the_common_sweep():
    text = sweep.quotable("tt", quotable_summary(1, 1, 1, 2))
    assert "(within the 1 LSB ripple limit)" in text
    assert "2.00e-04 (pull-down) of the positions, a miss." in text


def test_quotable_names_a_common_sweep_miss():
    text = sweep.quotable("tt", quotable_summary(1, 2, 1, 1))
    assert "(a miss against the 1 LSB ripple limit)" in text
    assert "of the positions. " in text and ", a miss." not in text
