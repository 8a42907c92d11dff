"""Trim search: code choice, log reading and error figure"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"
SEARCH_NAMES = [f"{kind}_{code}" for code in range(16) for kind in ("master", "early")]


# Code choice

def test_nearest_lies_below():
    currents = [200.0, 230.0, 247.0, 254.0, 280.0]
    assert trim.pick_code(currents) == 2


def test_nearest_lies_above():
    currents = [200.0, 230.0, 245.0, 252.0, 280.0]
    assert trim.pick_code(currents) == 3


def test_nearest_in_both_orders():
    currents = [170.0, 190.0, 248.5, 262.0, 350.0]
    assert trim.pick_code(currents) == 2
    assert trim.pick_code(currents[::-1]) == 2


def test_tie_takes_the_lower_code():
    assert trim.pick_code([237.5, 262.5]) == 0
    assert trim.pick_code([100.0, 237.5, 262.5, 400.0]) == 1


def test_far_codes_are_not_chosen():
    currents = [125.0 * 1.05 ** code for code in range(16)]
    code = trim.pick_code(currents)
    assert abs(currents[code] - 250.0) <= min(abs(current - 250.0) for current in currents)
    assert code == 14


def test_no_currents_raises():
    with pytest.raises(ValueError):
        trim.pick_code([])


# Error figure

def test_error_pct_known_answers():
    assert trim.error_pct(250.0) == 0.0
    assert trim.error_pct(260.0) == pytest.approx(4.0)
    assert trim.error_pct(240.0) == pytest.approx(4.0)
    assert trim.error_pct(125.0) == pytest.approx(50.0)


# Log reading

def test_good_log_reads_every_code():
    values = trim.read_values((CASES / "trim_search_good.log").read_text(), SEARCH_NAMES)
    assert len(values) == 32
    assert values["master_0"] == pytest.approx(1.677539e-07)
    assert values["master_8"] == pytest.approx(2.4902e-07)
    currents = [values[f"master_{code}"] * 1e9 for code in range(16)]
    assert all(later > earlier for earlier, later in zip(currents, currents[1:]))
    assert trim.pick_code(currents) == 8


def test_missing_value_raises():
    text = (CASES / "trim_search_missing.log").read_text()
    with pytest.raises(trim.SimulationError, match="master_12"):
        trim.read_values(text, SEARCH_NAMES)


def test_garbled_value_raises():
    text = (CASES / "trim_search_garbled.log").read_text()
    with pytest.raises(trim.SimulationError, match="master_9"):
        trim.read_values(text, SEARCH_NAMES)


def test_error_line_raises_even_with_values():
    text = (CASES / "trim_search_good.log").read_text() + "\nError: measure  master_7  (FIND)  : out of interval\n"
    with pytest.raises(trim.SimulationError, match="ngspice reported"):
        trim.read_values(text, SEARCH_NAMES)


def test_timestep_failure_raises():
    text = (CASES / "trim_search_good.log").read_text() + "\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n"
    with pytest.raises(trim.SimulationError):
        trim.read_values(text, SEARCH_NAMES)


def test_unsettled_current_raises():
    with pytest.raises(trim.SimulationError, match="settled"):
        trim._check_settled(2.50e-7, 2.40e-7, "the master current")
    trim._check_settled(2.500e-7, 2.499e-7, "the master current")
