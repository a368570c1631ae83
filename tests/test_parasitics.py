"""Tests of the layout parasitics record"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

# Load the record script under its own name, because the flow's script is also run.py
_spec = importlib.util.spec_from_file_location("parasitics_run", ROOT / "tools" / "parasitics" / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)


def views(schematic_mhz, extracted_mhz):
    return {"schematic": {"f3db_0ua_mhz": schematic_mhz[0], "f3db_20ua_mhz": schematic_mhz[1],
                          "ripple_0ua_db": 0.5, "ripple_20ua_db": 0.9},
            "extracted": {"f3db_0ua_mhz": extracted_mhz[0], "f3db_20ua_mhz": extracted_mhz[1],
                          "ripple_0ua_db": 0.6, "ripple_20ua_db": 1.1}}


def test_worst_change_of_known_cutoffs_in_either_order():
    # 5.0 to 4.6 MHz is 8% down, 5.2 to 5.096 MHz 2% down
    assert run.worst_change(views((5.0, 5.2), (4.6, 5.096))) == pytest.approx(8.0)
    assert run.worst_change(views((5.2, 5.0), (5.096, 4.6))) == pytest.approx(8.0)


def test_table_gives_the_signed_change_of_each_cutoff():
    rows = {row[0]: row for row in run.table(views((5.0, 5.2), (4.6, 5.46)))}
    assert rows["f3db_0ua_mhz"][3] == "-8.0"
    assert rows["f3db_20ua_mhz"][3] == "+5.0"
    assert rows["ripple_0ua_db"][3] == ""


def test_a_missing_figure_fails():
    found = views((5.0, 5.2), (4.6, 5.096))
    del found["extracted"]["f3db_20ua_mhz"]
    with pytest.raises(KeyError):
        run.table(found)
