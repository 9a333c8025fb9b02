"""Search logic in Icarus against a comparator model."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_search_sequence(tmp_path):
    image = tmp_path / "zq_search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/zq_search.sv"),
                    str(ROOT / "tests/rtl/zq_search_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    print(run.stdout)
    counts = re.search(r"(?m)^(\d+) passed, (\d+) failed$", run.stdout)
    assert counts, "the testbench printed no count"
    assert int(counts[1]) > 0 and int(counts[2]) == 0, run.stdout
