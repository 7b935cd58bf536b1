#------------------------------------------------------------------------------
# run.py  builds and runs the self-checking logic bench
#------------------------------------------------------------------------------
"""usage: python3 benches/logic/run.py [CASE ...]

Runs the cocotb cases of benches/logic/cases.py on pll_control in Icarus, in
$SIGNOFF_DIR or build/logic, and prints failures, cases and cpu_s.
"""
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
# cocotb hands sys.path to the simulator's Python
sys.path[:0] = [str(ROOT), str(HERE)]

from summary import SummaryError, summarise  # noqa: E402


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main(argv):
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    checks = folder / "checks.jsonl"
    for stale in (results, checks):
        stale.unlink(missing_ok=True)

    # the kit's own models of its cells, for the clock gate
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [ROOT / "rtl" / "pll_control.sv", kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        print(f"run.py: missing {', '.join(missing)}", file=sys.stderr)
        return 1

    os.environ["LOGIC_CHECKS"] = str(checks)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="pll_control", defines={"FUNCTIONAL": 1, "UNIT_DELAY": ""},
                     build_dir=folder / "build", timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="cases", hdl_toplevel="pll_control", build_dir=folder / "build",
                    test_dir=folder, results_xml=str(results), testcase=argv[1:] or None,
                    log_file=folder / "simulation.log", seed=1)
    except Exception as error:  # the simulator did not run
        print(f"run.py: the simulation failed: {error}, see {folder}", file=sys.stderr)
        return 1
    try:
        figures = summarise(results, checks)
    except SummaryError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
