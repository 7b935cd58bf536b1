#------------------------------------------------------------------------------
# test_logic_summary.py  failure and case counts of the logic bench
#------------------------------------------------------------------------------
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from summary import SummaryError, read_cases, summarise  # noqa: E402


def write_checks(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))


def passing(case, check="locks"):
    return {"case": case, "check": check, "passed": True, "detail": ""}


def results(path, cases):
    rows = "".join(f'<testcase classname="cases" name="{name}">'
                   + ("" if passed else '<failure message="checks failed">x</failure>') + "</testcase>"
                   for name, passed in cases)
    path.write_text(f"<testsuites><testsuite name=\"cases\">{rows}</testsuite></testsuites>")


def test_known_run_counts_failed_checks_and_cases():
    # two failed checks, one case that errored with its checks passing, one case that checked nothing
    figures = summarise(CASES / "logic_results.xml", CASES / "logic_checks.jsonl")
    assert figures == {"failures": 4, "cases": 4}


def test_case_verdicts_are_read_per_case():
    assert read_cases(CASES / "logic_results.xml") == {
        "lock_n10": True, "lock_n18": False, "cold_start": False, "band_drift": True}


def test_clean_run_has_no_failures(tmp_path):
    results(tmp_path / "results.xml", [("lock_n10", True), ("lock_n18", True)])
    write_checks(tmp_path / "checks.jsonl", [passing("lock_n10"), passing("lock_n18")])
    assert summarise(tmp_path / "results.xml", tmp_path / "checks.jsonl") == {"failures": 0, "cases": 2}


def test_each_failed_check_counts_once_in_either_case_order(tmp_path):
    failed = {"case": "lock_n18", "check": "locks", "passed": False, "detail": ""}
    for order in ([("lock_n10", True), ("lock_n18", False)], [("lock_n18", False), ("lock_n10", True)]):
        results(tmp_path / "results.xml", order)
        write_checks(tmp_path / "checks.jsonl", [passing("lock_n10"), failed, dict(failed, check="band")])
        assert summarise(tmp_path / "results.xml", tmp_path / "checks.jsonl") == {"failures": 2, "cases": 2}


def test_missing_results_fail(tmp_path):
    write_checks(tmp_path / "checks.jsonl", [passing("lock_n10")])
    with pytest.raises(SummaryError):
        summarise(tmp_path / "results.xml", tmp_path / "checks.jsonl")


def test_missing_check_log_fails(tmp_path):
    results(tmp_path / "results.xml", [("lock_n10", True)])
    with pytest.raises(SummaryError):
        summarise(tmp_path / "results.xml", tmp_path / "checks.jsonl")


def test_garbled_results_fail():
    with pytest.raises(SummaryError):
        summarise(CASES / "logic_garbled.xml", CASES / "logic_checks.jsonl")


def test_garbled_check_log_fails():
    with pytest.raises(SummaryError):
        summarise(CASES / "logic_results.xml", CASES / "logic_garbled_checks.jsonl")


def test_run_without_cases_fails(tmp_path):
    results(tmp_path / "results.xml", [])
    write_checks(tmp_path / "checks.jsonl", [])
    with pytest.raises(SummaryError):
        summarise(tmp_path / "results.xml", tmp_path / "checks.jsonl")


def test_checks_of_unknown_case_fail(tmp_path):
    results(tmp_path / "results.xml", [("lock_n10", True)])
    write_checks(tmp_path / "checks.jsonl", [passing("lock_n10"), passing("lock_n99")])
    with pytest.raises(SummaryError):
        summarise(tmp_path / "results.xml", tmp_path / "checks.jsonl")
