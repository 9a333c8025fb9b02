"""Known-answer and bad-input tests of the antenna report."""

from pathlib import Path

import pytest

from zqpad import antenna

CASES = Path(__file__).resolve().parent / "cases"
CLEAN = (CASES / "antenna_clean.log").read_text()
VIOLATION = (CASES / "antenna_violation.log").read_text()
SECOND = """Cell: row_p_2
Antenna violation detected at plane metal3 contact
Effective antenna ratio 512.5 > limit 400
Gate rect (100 200) to (300 400)
Antenna rect (100 200) to (900 210)
antennacheck finished."""


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def test_clean_report():
    assert antenna.parse_report(CLEAN) == []


def test_one_violation():
    violations = antenna.parse_report(VIOLATION)
    assert violations == [{"cell": "clamp_n_0", "plane": "metal1", "ratio": 860.703, "limit": 400.0}]


def test_two_violations_in_either_order():
    # Add a contact violation after the first one, then before it
    after = edited(VIOLATION, "antennacheck finished.", SECOND)
    before = edited(VIOLATION, "Cell: clamp_n_0", SECOND.replace("antennacheck finished.", "Cell: clamp_n_0"))
    for text in (after, before):
        violations = antenna.parse_report(text)
        assert len(violations) == 2
        assert sorted(violation["plane"] for violation in violations) == ["metal1", "metal3 contact"]
        assert sorted(violation["ratio"] for violation in violations) == [512.5, 860.703]


@pytest.mark.parametrize("old, new", [
    ("Effective antenna ratio 860.703 > limit 400", "Effective antenna ratio 8#0.703 > limit 400"),
    ("Effective antenna ratio 860.703 > limit 400", "Effective antenna ratio 300 > limit 400"),
    ("Effective antenna ratio 860.703 > limit 400\n", ""),
    ("Antenna violation detected at plane metal1", "Antenna violation detected at metal1"),
    ("Cell: clamp_n_0\n", ""),
    ("antenna: feedback 8", "antenna: feedback 0"),
    ("antenna: feedback 8", "antenna: feedback eight"),
    ("antennacheck finished.", "antennacheck finis"),
    ("antenna: done", "antenna: don"),
])
def test_garbled_violation_report_fails(old, new):
    with pytest.raises(antenna.AntennaError):
        antenna.parse_report(edited(VIOLATION, old, new))


@pytest.mark.parametrize("old, new", [
    ("antenna: feedback 0", "antenna: feedback 3"),
    ("antenna: feedback 0\n", ""),
    ("Running antenna checks.\n", ""),
    ("Reading extract file.", "Error: cannot read legs.ext"),
    ("antenna: checking", "Error parsing \"antenna.tcl\": invalid command name \"antennacheck\""),
])
def test_garbled_clean_report_fails(old, new):
    with pytest.raises(antenna.AntennaError):
        antenna.parse_report(edited(CLEAN, old, new))


@pytest.mark.parametrize("text", ["", "antenna: no layout to read\n", "antenna: no cell legs in the layout\n",
                                  CLEAN[:len(CLEAN) // 2]])
def test_missing_output_fails(text):
    with pytest.raises(antenna.AntennaError):
        antenna.parse_report(text)


def test_missing_layout_fails(tmp_path, capsys):
    assert antenna.main(["--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path / "run")]) == 2
    output = capsys.readouterr().out
    assert "missing layout" in output
    assert "antenna_violations" not in output


def test_missing_patch_fails(tmp_path, capsys):
    assert antenna.main(["--fault", str(tmp_path / "none.patch"), "--out", str(tmp_path / "run")]) == 2
    assert "antenna_violations" not in capsys.readouterr().out


def test_extraction_without_mos_counts_none(tmp_path):
    (tmp_path / "res.ext").write_text("device rsubckt sky130_fd_pr__res_high_po_2p85 0 0 1 1\n")
    assert antenna.count_mos_cells(tmp_path) == 0
    (tmp_path / "switch_n.ext").write_text("device msubckt sky130_fd_pr__nfet_g5v0d10v5 0 0 1 1\n")
    assert antenna.count_mos_cells(tmp_path) == 1


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    layout = tmp_path / "legs.gds"
    layout.write_bytes(b"\0")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert antenna.main(["--gds", str(layout), "--out", str(tmp_path / "run")]) == 2
    assert "PDK_ROOT" in capsys.readouterr().out
