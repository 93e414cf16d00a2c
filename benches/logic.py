#!/usr/bin/env python3
"""The logic's bench: its cocotb cases around the edge-level model, and the Icarus reset test."""
from __future__ import annotations

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in (
    "reset_sync.sv", "fbdiv_counter.sv", "registers.sv", "sequencer.sv", "lock_detector.sv",
    "offset_trim.sv", "meetrix_logic.sv")]
TOP = "meetrix_logic"
CASES = "tests.logic.cases"
RESET_TEST = ROOT / "tests" / "logic" / "reset_test.sv"
TYPICAL_FIT = ROOT / "tests" / "cases" / "logic_fit_typical.json"


class LogicBenchError(RuntimeError):
    """A simulation that could not run, or whose result can't be read."""


def core_min() -> float:
    """Processor minutes of this bench and the simulators it has waited for (user and system)."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60.0


def _runner(build_dir: Path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise LogicBenchError(f"cocotb is not installed: {exc}") from exc
    runner = get_runner("icarus")
    log = build_dir / "build.log"
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ps", "1ps"),
                     log_file=log)
    except (SystemExit, Exception) as exc:
        raise LogicBenchError(f"the RTL did not build (see {log}): {exc}") from exc
    return runner


def _run_cases(runner, build_dir: Path, test_dir: Path, env: dict, log: Path) -> Path:
    results = test_dir / "results.xml"
    if results.exists():
        results.unlink()

    # The runner hands this process's sys.path to the simulator's Python. The project's root goes
    # first, also when PYTHONPATH already holds it behind benches/: there `import model` would find
    # benches/model.py instead of the package model/.
    while str(ROOT) in sys.path:
        sys.path.remove(str(ROOT))
    sys.path.insert(0, str(ROOT))
    try:
        runner.test(test_module=CASES, hdl_toplevel=TOP, build_dir=build_dir, test_dir=test_dir,
                    results_xml=str(results), extra_env=env, log_file=log, seed=1)
    except (SystemExit, Exception) as exc:
        raise LogicBenchError(f"the cocotb run failed (see {log}): {exc}") from exc
    if not results.exists():
        raise LogicBenchError(f"the cocotb run wrote no results (see {log})")
    return results


def case_results(results: Path) -> list[tuple[str, bool, str]]:
    """(case, passed, message) for each case that ran; skipped cases are left out."""
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as exc:
        raise LogicBenchError(f"{results}: {exc}") from exc
    cases = []
    for case in tree.iter("testcase"):
        if case.find("skipped") is not None:
            continue
        bad = [e for e in case if e.tag in ("failure", "error")]
        message = bad[0].get("message", "") if bad else ""
        cases.append((case.get("name", "?"), not bad, message))
    if not cases:
        raise LogicBenchError(f"{results}: no case ran")
    return cases


def expected_cases() -> list[str]:
    """The cases that the bench run must report: every cocotb test but cold_start."""
    text = (ROOT / "tests" / "logic" / "cases.py").read_text()
    return re.findall(r"^@cocotb\.test\(skip=bool\(COLD_START\)\)\nasync def (\w+)", text,
                      re.MULTILINE)


def cocotb_cases(rundir: Path) -> tuple[int, list[str]]:
    """Runs the cases; returns the number that failed and one summary line per case."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    summary = rundir / "cases.txt"
    summary.write_text("")
    runner = _runner(rundir / "build")
    results = _run_cases(runner, rundir / "build", rundir, {"LOGIC_SUMMARY": str(summary)},
                         rundir / "cases.log")
    cases = case_results(results)
    missing = set(expected_cases()) - {name for name, _, _ in cases}
    if missing or not expected_cases():
        raise LogicBenchError(f"cases that did not run: {sorted(missing) or 'all'}")
    lines = {line.split(":", 1)[0]: line for line in summary.read_text().splitlines()}
    report = []
    for name, passed, message in cases:
        line = lines.get(name, f"{name}: {'pass' if passed else 'FAIL'}: {message}")
        if not passed and line.split(": ")[1:2] == ["pass"]:
            line = f"{name}: FAIL: {message}"
        report.append(line)
    return sum(1 for _, passed, _ in cases if not passed), report


def reset_test(rundir: Path) -> tuple[int, list[str]]:
    """The Icarus reset test: the number of outputs found unknown, and its sample lines."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on PATH")
    image = rundir / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test",
                            str(RESET_TEST), *map(str, RTL)], capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicBenchError(f"the reset test did not build: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=rundir)
    (rundir / "reset_test.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        raise LogicBenchError(f"the reset test did not finish (see {rundir / 'reset_test.log'})")
    notes = [line for line in run.stdout.splitlines() if line.startswith("# ")]
    return int(found[0]), notes


def cold_start(fit_json_path, n: int, rundir, count_slip: int = 0) -> dict:
    """The logic from reset around model/edge.py with the given Fit, N = n, and the kv count at the
    step level off by count_slip fbdiv edges (-1, 0 or +1). Returns lock_us (None without lock
    within 12 us), band, gain, trim and cal_fail (trim and codes as they stand once the trim has
    converged, or at 128 windows)."""
    fit_json_path = Path(fit_json_path).resolve()
    rundir = Path(rundir).resolve()
    if not fit_json_path.is_file():
        raise LogicBenchError(f"{fit_json_path} does not exist")
    if not 10 <= int(n) <= 20:
        raise LogicBenchError(f"N = {n} is outside 10..20")
    if int(count_slip) not in (-1, 0, 1):
        raise LogicBenchError(f"a count slip is -1, 0 or +1, not {count_slip}")
    rundir.mkdir(parents=True, exist_ok=True)
    tag = f"n{n}_slip{int(count_slip):+d}"
    result = rundir / f"cold_start_{tag}.json"
    if result.exists():
        result.unlink()
    build_dir = rundir / "build"
    runner = _runner(build_dir)
    env = {"LOGIC_COLD_START": str(fit_json_path), "LOGIC_N": str(int(n)),
           "LOGIC_COUNT_SLIP": str(int(count_slip)), "LOGIC_RESULT": str(result)}
    results = _run_cases(runner, build_dir, rundir, env, rundir / f"cold_start_{tag}.log")
    cases = case_results(results)
    if not result.exists() or not all(passed for _, passed, _ in cases):
        raise LogicBenchError(f"cold start at N = {n}, count slip {count_slip:+d} did not run to "
                              f"its end: {cases}")
    return json.loads(result.read_text())


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rundir", default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    args = parser.parse_args()
    rundir = Path(args.rundir).resolve()
    start = time.time()
    try:
        failures, cases = cocotb_cases(rundir / "cases")
        unknown, samples = reset_test(rundir / "reset")
    except LogicBenchError as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        print(f"wall_min = {(time.time() - start) / 60:.2f}")
        print(f"core_min = {core_min():.2f}")
        return 1
    for line in cases:
        print(f"# case {line}")
    for line in samples:
        print(f"# reset test {line[2:]}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"wall_min = {(time.time() - start) / 60:.2f}")
    print(f"core_min = {core_min():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
