#!/usr/bin/env python3
"""The wire-load margins study: every bench that signoff runs, and the regulator and trim benches,
at tt, ss and ff with the wire loads at x1 and x2, then doc/margins.md from their outputs.

    python3 benches/margins.py run --wire 2            # the runs (build/margins/w2/)
    python3 benches/margins.py report --out doc/margins.md [--w1-signoff build/signoff/meetrix]

`run` starts each bench as its own command (`--corner C --wire W`, the band bench once for each
temperature end) and keeps its output, exit code and wall time in build/margins/w<W>/; a bench that
runs past its minutes in signoff/meetrix.toml is stopped and recorded as timed out. `report` reads
those outputs; with --w1-signoff the x1 figures of the signoff benches come from a sign-off run's
folder (make test) instead of a margins run at x1. The logic bench takes no transistor corner and
no wire load, so it is not run here.
"""
from __future__ import annotations

import argparse
import json
import os
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from measure import margins as M  # noqa: E402

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 105)            # the band rows' temperature ends
SIGNOFF_BENCHES = ("loop", "pfdcp", "band", "supply", "model")
OWN_BENCHES = ("regulator", "trim")
OWN_MINUTES = {"regulator": 30, "trim": 60}
# ngspice processes a bench keeps busy (its --jobs), for the run's schedule
WEIGHT = {"loop": 3, "pfdcp": 2, "band": 2, "supply": 2, "model": 2, "regulator": 1, "trim": 1}
BUDGET = 24                   # processes at a time on this 8-core machine, about the sign-off run's load
# The loop bench is the longest chain; the others run beside it at lower priority (the pfdcp, supply
# and model benches lower their own by --nice; band, regulator and trim are lowered here).
NICE_HERE = {"band": 10, "regulator": 10, "trim": 10}
# Figures that the re-sizing names beside the specification's rows, with the bench's own budget
# where the bench has one (benches/regulator.py LIMITS; the trim's reach and step, R15).
OWN_FIGURES = {
    "loop": ["margin_open_before_ps", "margin_open_after_ps", "margin_close_before_ps",
             "margin_close_after_ps", "spe_untrim_ps", "lock_vctrl_mv", "band_code", "trim_code"],
    "supply": ["psrr_db"],
    "regulator": [f"{k}_{v}" for v in ("040", "047") for k in ("headroom_mv", "pm_deg", "bw_mhz",
                                                                 "psrr_db")] + ["amp_ua"],
    "trim": ["trim_reach_pos_ps", "trim_reach_neg_ps", "trim_step_max_ps"],
}
OWN_LIMITS = {"headroom_mv": (50.0, None), "pm_deg": (60.0, None), "bw_mhz": (150.0, None),
              "psrr_db": (32.0, None), "amp_ua": (None, 200.0), "trim_reach_pos_ps": (10.0, None),
              "trim_reach_neg_ps": (None, -10.0), "trim_step_max_ps": (None, 0.3)}


def minutes() -> dict[str, float]:
    with open(ROOT / "signoff" / "meetrix.toml", "rb") as f:
        cfg = tomllib.load(f)
    out = {b["name"]: float(b["minutes"]) for b in cfg["bench"]}
    out.update(OWN_MINUTES)
    return out


def jobs_for(wire: float, corners, benches) -> list[dict]:
    jobs = []
    for b in benches:
        for c in corners:
            temps = TEMPS if b == "band" else (None,)
            for t in temps:
                key = f"{b}_{c}" + (f"_{t}" if t is not None else "")
                cmd = [sys.executable, f"benches/{b}.py", "--corner", c, "--wire", f"{wire:g}"]
                if t is not None:
                    cmd += ["--temp", str(t)]
                if b == "regulator":
                    cmd += ["--rundir", f"build/margins/w{wire:g}/regulator_{c}"]
                jobs.append({"key": key, "bench": b, "corner": c, "temp": t, "cmd": cmd})
    return jobs


def schedule(jobs: list[dict], out: Path, allowed: dict[str, float], extra: dict | None = None,
             budget: int = BUDGET, weight: dict[str, int] | None = None, nice: int | None = None) -> None:
    """Run the jobs (key, bench, cmd, optional env) about `budget` processes at a time, the loop bench
    first; keep each one's output in out/<key>.log and its record (exit code, wall time, whether it
    ran past its minutes and was stopped) in out/<key>.json."""
    out.mkdir(parents=True, exist_ok=True)
    order = ("loop", "pfdcp", "band", "supply", "model", "regulator", "trim")
    todo = sorted(jobs, key=lambda j: order.index(j["bench"]) if j["bench"] in order else len(order))
    weight = weight or WEIGHT
    active: list[tuple[dict, subprocess.Popen, float, object]] = []
    while todo or active:
        load = sum(weight.get(j["bench"], 1) for j, *_ in active)
        while todo and (not active or load + weight.get(todo[0]["bench"], 1) <= budget):
            j = todo.pop(0)
            log = open(out / f"{j['key']}.log", "w")
            step = NICE_HERE.get(j["bench"], 0) if nice is None else nice
            env = dict(os.environ, **j.get("env", {}))
            # its own process group (to be stopped whole) in this session: a new session would
            # be a scheduler autogroup of its own, and the nice steps would then not weigh
            p = subprocess.Popen(j["cmd"], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=env,
                                 process_group=0, preexec_fn=lambda s=step: os.nice(s))
            print(f"# {time.strftime('%H:%M:%S')} start {j['key']}: {' '.join(j['cmd'][1:])}", flush=True)
            active.append((j, p, time.time(), log))
            load += weight.get(j["bench"], 1)
        time.sleep(5)
        for item in list(active):
            j, p, t0, log = item
            over = time.time() - t0 > allowed[j["bench"]] * 60
            if p.poll() is None and not over:
                continue
            if p.poll() is None:
                os.killpg(p.pid, signal.SIGKILL)
                p.wait()
            log.close()
            rec = {k: j[k] for k in ("key", "bench", "corner", "temp", "crossing") if k in j}
            rec.update(extra or {})
            rec.update({"command": " ".join([f"{k}={v}" for k, v in j.get("env", {}).items()]
                                            + ["python3"] + j["cmd"][1:]),
                        "rc": p.returncode, "timed_out": over,
                        "wall_min": round((time.time() - t0) / 60, 2),
                        "minutes_allowed": allowed[j["bench"]]})
            (out / f"{j['key']}.json").write_text(json.dumps(rec, indent=1))
            print(f"# {time.strftime('%H:%M:%S')} end {j['key']}: rc {p.returncode}"
                  f"{' (timed out)' if over else ''}, {rec['wall_min']} min", flush=True)
            active.remove(item)


def run(wire: float, corners, benches) -> int:
    schedule(jobs_for(wire, corners, benches), ROOT / "build" / "margins" / f"w{wire:g}", minutes(),
             {"wire": wire})
    return 0


# the report

def spec_rows() -> list[dict]:
    with open(ROOT / "signoff" / "meetrix.limits.toml", "rb") as f:
        return tomllib.load(f)["spec"]


def load_margins_runs(wire: float) -> dict[str, dict]:
    """key -> record with 'figures' (or 'error') for the margins runs at this wire factor."""
    out = {}
    d = ROOT / "build" / "margins" / f"w{wire:g}"
    for js in sorted(d.glob("*.json")):
        rec = json.loads(js.read_text())
        rec["source"] = f"make margins (benches/margins.py run --wire {wire:g})"
        text = (d / f"{rec['key']}.log").read_text()
        try:
            rec["figures"] = M.parse_figures(text)
        except MeasureError as exc:
            rec["error"] = str(exc)
            rec["figures"] = {}
        out[rec["key"]] = rec
    return out


def load_signoff_runs(folder: Path, commit: str | None = None) -> dict[str, dict]:
    """key -> record for a sign-off run's command benches (its spec/<bench>/<corner>/command.log)."""
    out = {}
    spec = folder / "spec"
    if not spec.is_dir():
        raise MeasureError(f"{spec} is missing: no sign-off run to read")
    for b in SIGNOFF_BENCHES:
        for c in CORNERS:
            temps = TEMPS if b == "band" else (None,)
            for t in temps:
                key = f"{b}_{c}" + (f"_{t}" if t is not None else "")
                log = spec / b / (f"{c}_temp_{t}" if t is not None else c) / "command.log"
                rec = {"key": key, "bench": b, "corner": c, "temp": t, "wire": 1.0,
                       "source": "make test (the sign-off run" + (f" of commit {commit})" if commit else ")"),
                       "command": f"signoff run signoff/meetrix.toml ({b} at {c})"}
                if not log.exists():
                    rec.update(figures={}, error=f"{log} is missing")
                else:
                    try:
                        rec["figures"] = M.parse_figures(log.read_text())
                    except MeasureError as exc:
                        rec.update(figures={}, error=str(exc))
                    wall = rec["figures"].get("wall_min")
                    wall_s = rec["figures"].get("wall_s")
                    rec["wall_min"] = wall[-1] if wall else round(wall_s[-1] / 60, 2) if wall_s else None
                out[key] = rec
    return out


def fmt(v: float | None, nd: int = 3) -> str:
    return "—" if v is None else f"{v:.{nd}g}" if abs(v) >= 1e4 else f"{v:.{nd}f}".rstrip("0").rstrip(".")


def cell(runs: dict, key: str, fig: str, lo, hi) -> tuple[str, str, float | None]:
    rec = runs.get(key)
    if rec is None:
        return "not run", "", None
    vals = rec["figures"].get(fig)
    if not vals:
        why = ("timed out" if rec.get("timed_out") else rec.get("error")
               or (f"exit {rec['rc']}, " if rec.get("rc") else "") + f"no {fig} printed")
        return f"no value ({why})", "", None
    note = " (printed before the run was stopped)" if rec.get("timed_out") else ""
    if lo is None and hi is None:
        return fmt(max(vals)) + note, "", None
    v, m = M.worst(vals, lo, hi)
    return fmt(v) + note, fmt(m), m


def report(w1: dict, w2: dict, commit: str) -> str:
    L = ["# Margins with the wire loads at x1 and x2",
         "",
         "Generated by `benches/margins.py report` (make margins) from the runs listed at the end; "
         f"the circuits of analog/ as at commit {commit}. Every figure is from transistors (the schematic, pre-layout; no "
         "analog block is drawn on ASAP7, so doubling every stated wire load stands in for layout), "
         "except the model bench's rows, which are the phase-domain model fitted to block runs on "
         "transistors at that corner and wire factor, and the loop bench's locked (and lock rows), which also take its settling run with the ring and counter behavioural, fitted at that corner. A margin is how far the figure lies inside the "
         "specification's limit, in the row's unit (negative: outside); for a row with several values "
         "(bandwidth for each N) the value with the least margin is shown. 'x2/x1' is the margin at x2 "
         "over the margin at x1.",
         "",
         "## The specification's rows",
         "",
         "| row | corner | limit | x1 | margin x1 | x2 | margin x2 | x2/x1 |",
         "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows():
        bench, fig = row["figure"].split(".")
        if bench in ("logic", "flow"):
            continue
        lo, hi = row.get("min"), row.get("max")
        lim = " to ".join(x for x in (f">= {fmt(lo)}" if lo is not None else "",
                                      f"<= {fmt(hi)}" if hi is not None else "") if x) or "reported"
        lim += f" {row.get('unit', '')}".rstrip()
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        for c in row.get("corners", CORNERS):
            temps = row.get("at", {}).get("temp", [None])
            for t in temps:
                key = f"{bench}_{c}" + (f"_{t}" if t is not None else "")
                where = c + (f", {t} C" if t is not None else "")
                a, am, amv = cell(w1, key, fig, lo, hi)
                b, bm, bmv = cell(w2, key, fig, lo, hi)
                ratio = fmt(bmv / amv, 2) if amv and bmv is not None and amv > 0 else ""
                L.append(f"| {name} | {where} | {lim} | {a} | {am} | {b} | {bm} | {ratio} |")
    L += ["",
          "## Figures that the re-sizing watches",
          "",
          "The slot's four margins and the lock point from the loop bench, the line's rejection from the "
          "supply bench, the regulator bench's headroom, phase margin, bandwidth and rejection at vreg "
          "0.40 and 0.47 V (its own budgets, benches/regulator.py), and the trim's reach and step "
          "(benches/trim.py; the reach of +-10 ps and the step of 0.3 ps are the pfd's budget at ff, "
          "wire = 2).",
          "",
          "| figure | corner | budget | x1 | margin x1 | x2 | margin x2 |",
          "|---|---|---|---|---|---|---|"]
    for bench, figs in OWN_FIGURES.items():
        for fig in figs:
            base = fig.rsplit("_", 1)[0] if bench == "regulator" and fig != "amp_ua" else fig
            lo, hi = OWN_LIMITS.get(base, (None, None))
            bud = " to ".join(x for x in (f">= {fmt(lo)}" if lo is not None else "",
                                          f"<= {fmt(hi)}" if hi is not None else "") if x) or "—"
            for c in CORNERS:
                a, am, _ = cell(w1, f"{bench}_{c}", fig, lo, hi)
                b, bm, _ = cell(w2, f"{bench}_{c}", fig, lo, hi)
                L.append(f"| {bench}.{fig} | {c} | {bud} | {a} | {am} | {b} | {bm} |")
    L += ["", "## Runs", "",
          "| run | wire | source | command | exit | wall (min) | allowed (min) |",
          "|---|---|---|---|---|---|---|"]
    for wire, runs in (("1", w1), ("2", w2)):
        for key in sorted(runs):
            r = runs[key]
            ex = "timed out" if r.get("timed_out") else ("" if r.get("rc") is None else str(r["rc"]))
            if r.get("rc_note"):
                ex = r["rc_note"]
            if r.get("error"):
                ex = (ex + "; " if ex else "") + r["error"]
            cmd = r["command"].replace(str(ROOT) + "/", "")
            L.append(f"| {key} | {wire} | {r['source']} | `{cmd}` | {ex} | "
                     f"{fmt(r.get('wall_min'))} | {fmt(r.get('minutes_allowed'))} |")
    return "\n".join(L) + "\n"


def main() -> int:
    p = argparse.ArgumentParser()
    sub = p.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run")
    r.add_argument("--wire", type=float, required=True)
    r.add_argument("--corners", default=",".join(CORNERS))
    r.add_argument("--benches", default=",".join(SIGNOFF_BENCHES + OWN_BENCHES))
    q = sub.add_parser("report")
    q.add_argument("--out", type=Path, required=True)
    q.add_argument("--w1-signoff", type=Path, default=None,
                   help="take the signoff benches' x1 figures from this sign-off run folder")
    q.add_argument("--w1-commit", default=None, help="the commit that sign-off run ran")
    a = p.parse_args()
    if a.what == "run":
        benches = a.benches.split(",")
        unknown = set(benches) - set(SIGNOFF_BENCHES + OWN_BENCHES)
        if unknown:
            p.error(f"unknown benches {sorted(unknown)}")
        return run(a.wire, a.corners.split(","), benches)
    w1 = load_margins_runs(1.0)
    if a.w1_signoff:
        w1.update(load_signoff_runs(a.w1_signoff, a.w1_commit))
    w2 = load_margins_runs(2.0)
    if not w2:
        print("no margins run at wire 2 in build/margins/w2", file=sys.stderr)
        return 1
    # the last commit that changed a circuit: the runs' design
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "analog"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    a.out.write_text(report(w1, w2, commit))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
