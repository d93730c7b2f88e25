"""Structural check of clock-domain crossings (tb/cdc_check.py) on small cases of known answer."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cdc"
CHECK = ROOT / "tb" / "cdc_check.py"


def run_bench(tmp_path, source=None, top=None):
    """tb/run_cdc.sh on a case (or the counter): its figures."""
    assert shutil.which("yosys"), "yosys is not on PATH: the crossing check cannot run"
    args = [str(ROOT / "tb" / "run_cdc.sh")] + ([str(source), top] if source else [])
    done = subprocess.run(args, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout)}


def run_check(*args):
    return subprocess.run([sys.executable, str(CHECK), *map(str, args)], capture_output=True, text=True)


@pytest.mark.parametrize("case, crossings, unsynchronised", [
    ("sync_two_stage", 1, 0),
    ("sync_one_stage", 1, 1),
    ("logic_before_sync", 1, 1),
    ("bus_enabled", 2, 0),
    ("bus_free", 1, 1),
])
def test_cases(tmp_path, case, crossings, unsynchronised):
    figures = run_bench(tmp_path, CASES / f"{case}.sv", case)
    assert figures["crossings"] == crossings
    assert figures["unsynchronised"] == unsynchronised
    assert figures["synchronised"] == crossings - unsynchronised


def test_counter(tmp_path):
    figures = run_bench(tmp_path)
    assert figures == {"crossings": 3, "synchronised": 3, "unsynchronised": 0}


def test_garbled_netlist_fails():
    done = run_check(CASES / "garbled.json")
    assert done.returncode != 0 and "not a readable JSON netlist" in done.stderr
    assert "unsynchronised" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = run_check(tmp_path / "absent.json")
    assert done.returncode != 0 and "no netlist file" in done.stderr


def test_netlists_it_cannot_judge_fail(tmp_path):
    run_bench(tmp_path)
    text = (tmp_path / "cdc_netlist.json").read_text()

    def fails_with(words, change):
        netlist = json.loads(text)
        change(netlist["modules"]["gridos_counter"]["cells"])
        (tmp_path / "changed.json").write_text(json.dumps(netlist))
        done = run_check(tmp_path / "changed.json")
        assert done.returncode != 0 and words in done.stderr
        assert "unsynchronised" not in done.stdout

    def one_clock(cells):
        clock = next(cell for cell in cells.values() if "CLK" in cell["connections"])["connections"]["CLK"]
        for cell in cells.values():
            if "CLK" in cell["connections"]:
                cell["connections"]["CLK"] = clock

    def no_flops(cells):
        for name in [name for name, cell in cells.items() if "dff" in cell["type"]]:
            del cells[name]

    def latch(cells):
        next(cell for cell in cells.values() if cell["type"] == "$add")["type"] = "$dlatch"

    fails_with("one clock", one_clock)
    fails_with("no flip-flops", no_flops)
    fails_with("$dlatch", latch)
