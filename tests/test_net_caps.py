"""Known-answer and bad-input tests of the net capacitance table."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("net_caps", ROOT / "scripts" / "net_caps.py")
net_caps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(net_caps)

EXTRACTED = CASES / "net_caps_extracted.spice"
DRIVER = CASES / "net_caps_driver.spice"
LEGS = CASES / "net_caps_legs.spice"
BLOCK_LOADS = CASES / "net_caps_wireload.spice"


def rows_by_net(extracted=EXTRACTED, driver=DRIVER, legs=LEGS):
    return {row["net"]: row for row in net_caps.table(extracted, driver, legs)}


def variant(tmp_path, old, new, source=EXTRACTED):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def test_known_answer():
    rows = rows_by_net()
    assert list(rows) == ["pad", "g0", "VDDIO", "VSSD"]

    # 20 fF + 1 fF on pad, against 0.15 x 200 um + 0.5 x 10 vias
    assert rows["pad"]["extracted_ff"] == pytest.approx(21.0, abs=1e-6)
    assert rows["pad"]["reserved_ff"] == pytest.approx(35.0, abs=1e-6)
    assert rows["pad"]["status"] == "within"

    # 1 fF + 3.5 fF on g0 (continuation line), against 0.15 x 20 um + 0.5 x 2 vias
    assert rows["g0"]["extracted_ff"] == pytest.approx(4.5, abs=1e-6)
    assert rows["g0"]["reserved_ff"] == pytest.approx(4.0, abs=1e-6)
    assert rows["g0"]["status"] == "exceeds"

    assert rows["VDDIO"]["extracted_ff"] == pytest.approx(100.0, abs=1e-6)
    assert rows["VSSD"]["status"] == "supply"


def test_block_loads_give_the_same_reservation():
    rows = rows_by_net(driver=BLOCK_LOADS)
    assert rows["pad"]["reserved_ff"] == pytest.approx(35.0, abs=1e-6)
    assert rows["g0"]["reserved_ff"] == pytest.approx(4.0, abs=1e-6)
    assert rows["g0"]["length"] == 20


def test_block_load_on_unknown_net_fails(tmp_path):
    path = variant(tmp_path, "xwire_gate g0", "xwire_gate g7", source=BLOCK_LOADS)
    with pytest.raises(net_caps.NetCapError, match="g7"):
        net_caps.table(EXTRACTED, path, LEGS)


def test_doubled_capacitance_doubles(tmp_path):
    path = variant(tmp_path, "Cw0 pad VSSD 20f", "Cw0 pad VSSD 40f")
    assert rows_by_net(extracted=path)["pad"]["extracted_ff"] == pytest.approx(41.0, abs=1e-6)


def test_status_follows_the_values_both_ways(tmp_path):
    # Pad just over its reservation, gate just under it
    over = variant(tmp_path, "Cw0 pad VSSD 20f", "Cw0 pad VSSD 34.5f")
    under = tmp_path / "under.spice"
    under.write_text(over.read_text().replace("+ 3.5e-15", "+ 2.9e-15"))
    rows = rows_by_net(extracted=under)
    assert rows["pad"]["status"] == "exceeds"
    assert rows["g0"]["status"] == "within"


def test_unreserved_net_shows_zero(tmp_path):
    driver = variant(tmp_path, "xwire_gate gate0 VSSD wireload length=120 vias=4\n", "", source=DRIVER)
    row = rows_by_net(driver=driver)["g0"]
    assert row["reserved_ff"] == 0.0
    assert row["status"] == "unreserved"


def test_missing_net_fails(tmp_path):
    path = variant(tmp_path, "Cw1 pad g0 1e-15\nCw2 g0 VSSD\n+ 3.5e-15\n", "")
    with pytest.raises(net_caps.NetCapError, match="g0"):
        net_caps.table(path, DRIVER, LEGS)


@pytest.mark.parametrize("old, new", [
    ("Cw1 pad g0 1e-15", "Cw1 pad g0 1.2.3f"),
    ("Cw1 pad g0 1e-15", "Cw1 pad g0"),
    ("Cw1 pad g0 1e-15", "Cw1 pad g0 -1e-15"),
    (".subckt legs pad g0 VDDIO VSSD", ".subckt legs pad g0 VDDIO"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    path = variant(tmp_path, old, new)
    with pytest.raises(net_caps.NetCapError):
        net_caps.table(path, DRIVER, LEGS)


def test_garbled_reservation_fails(tmp_path):
    driver = variant(tmp_path, "length=300", "length=3x0", source=DRIVER)
    with pytest.raises(net_caps.NetCapError):
        net_caps.table(EXTRACTED, driver, LEGS)


def test_missing_file_fails_the_command(tmp_path):
    status = net_caps.main(["--extracted", str(tmp_path / "absent.spice"),
                            "--reservations", str(DRIVER), "--legs", str(LEGS)])
    assert status == 1
