#------------------------------------------------------------------------------
# summary.py  failed checks and cases of the logic bench
#------------------------------------------------------------------------------
import json
import pathlib
import xml.etree.ElementTree as ElementTree


class SummaryError(RuntimeError):
    """The bench's results can't be read, so it did not run."""


# Case name, and whether cocotb passed it
def read_cases(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: no results")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise SummaryError(f"{path}: {error}") from error
    cases = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SummaryError(f"{path}: a test case without a name")
        failed = any(child.tag in ("failure", "error") for child in case)
        skipped = any(child.tag == "skipped" for child in case)
        cases[name] = not (failed or skipped)
    if not cases:
        raise SummaryError(f"{path}: no test cases")
    return cases


# Check records, one JSON object a line
def read_checks(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: no check log")
    checks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            checks.append((str(record["case"]), str(record["check"]), bool(record["passed"])))
        except (ValueError, KeyError, TypeError) as error:
            raise SummaryError(f"{path}:{number}: garbled check record") from error
    return checks


def summarise(results_path, checks_path):
    """Failed checks, counting a failed or silent case as one, and cases run."""
    cases = read_cases(results_path)
    checks = read_checks(checks_path)
    failures = sum(not passed for _, _, passed in checks)
    for name, passed in cases.items():
        own = [check for check in checks if check[0] == name]
        if not own or (not passed and all(check[2] for check in own)):
            failures += 1
    strays = {check[0] for check in checks} - set(cases)
    if strays:
        raise SummaryError(f"checks of unknown cases {sorted(strays)}")
    return {"failures": failures, "cases": len(cases)}
