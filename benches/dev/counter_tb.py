#!/usr/bin/env python3
"""Development bench for analog/counter.sp: count, latency, glitches and power at one corner."""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import spice  # noqa: E402
from measure import edges  # noqa: E402

TSTEP = 1e-12          # print step and largest internal step
RST_HIGH = 0.6e-9      # rst high at the start (the clock runs)
RST_TAIL = 0.4e-9      # rst high again at the end
CODE_EDGE = 30e-12     # PWL edges of the code and rst sources
CLK_EDGE = 20e-12      # 0-100% edge of the clock's pulse source (ahead of two kit inverters)
LAT_MAX = 60e-12       # clk_int -> tc, fbdiv at every corner
POWER_MAX = 300.0      # uW at tt, 5 GHz
KIT = ["BUFx2_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx3_ASAP7_75t_L"]


def bits(n: int) -> list[int]:
    return [(n >> b) & 1 for b in range(5)]


def deck_text(corner: str, n: int, freq: float, rundir: Path,
              wire: float | None = None) -> tuple[str, dict]:
    period = 1.0 / freq
    # clk_int rises about 2 inverter delays after the source's rising edge; rst falls at the
    # counter about one buffer delay after its source. Both are measured from the waveforms; the
    # source times only place rst's fall near the middle of a clock period.
    t_clk0 = 0.1e-9
    k_rel = math.ceil((RST_HIGH - t_clk0) / period)
    t_rst_fall = t_clk0 + k_rel * period - period / 2
    t_count = (3 * n + 3) * period
    t_rst_rise = t_rst_fall + t_count + period / 4
    tstop = t_rst_rise + RST_TAIL
    n_alt = 31 - n
    t_change = t_rst_fall + (n + n // 2) * period + period / 3   # inside the second frame
    half = period / 2 - CLK_EDGE
    hdr = spice.header_text(corner) if wire is None else spice.header_text(corner, wire=wire)
    deck = hdr + spice.netlist_text(["counter"]) + spice.kit_cells(KIT, rundir)
    deck += f"""
* supplies: the counter alone, and the kit drivers
Vdd  vdd  0 {{vdd}}
Vdrv vdrv 0 {{vdd}}
* clock through two kit inverters and the route
* The zero-volt source between the route and the pin measures the charge into the counter alone.
Vck ck0 0 pulse(0 {{vdd}} {t_clk0 - CLK_EDGE / 2} {CLK_EDGE} {CLK_EDGE} {half} {period})
Xck1 0 vdrv ck0 ck1 INVx2_ASAP7_75t_L
Xck2 0 vdrv ck1 ck2 INVx3_ASAP7_75t_L
Cw_clk ck2 0 {{1f*wire*cscale}}
Vckm ck2 clk_int 0
Rckm ck2 clk_int 1meg
* rst
Vrs rs0 0 pwl(0 {{vdd}} {t_rst_fall} {{vdd}} {t_rst_fall + CODE_EDGE} 0 {t_rst_rise} 0
+ {t_rst_rise + CODE_EDGE} {{vdd}})
Xrs 0 vdrv rs0 rst BUFx2_ASAP7_75t_L
"""
    for b, (v0, v1) in enumerate(zip(bits(n), bits(n_alt))):
        deck += (f"Vn{b} c{b} 0 pwl(0 {{{v0}*vdd}} {t_change} {{{v0}*vdd}} "
                 f"{t_change + CODE_EDGE} {{{v1}*vdd}})\n"
                 f"Xn{b} 0 vdrv c{b} n{b} BUFx2_ASAP7_75t_L\n")
    deck += f"""
Xdut vdd 0 clk_int n0 n1 n2 n3 n4 rst tc fbdiv counter
* next stage's input and the route
Ctc tc 0 {{2f*cscale + 1f*wire*cscale}}
Cfb fbdiv 0 {{2f*cscale + 1f*wire*cscale}}
* With the default 1 pA abstol a kit cell holding its output low takes 10-20 Newton iterations a
* time point; 10 pA is far below any current that moves a node here.
.options method=trap abstol=1e-11
.control
set filetype=binary
tran {TSTEP} {tstop} 0 {TSTEP} uic
write run.raw v(clk_int) v(rst) v(tc) v(fbdiv) i(vdd) i(vckm) v(n0)
.endc
.end
"""
    return deck, {"period": period, "tstop": tstop, "n_alt": n_alt, "t_change": t_change}


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times where v crosses level in the given direction (measure.edges.crossings)."""
    return edges.crossings(t, v, level, "rise" if rising else "fall")


def edge_time(t: np.ndarray, v: np.ndarray, t50: float, vdd: float, rising: bool) -> float:
    """10-90% time of the edge whose 50% crossing is at t50."""
    lo, hi = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
    a = crossings(t, v, lo, rising)
    b = crossings(t, v, hi, rising)
    a = a[a <= t50]
    b = b[b >= t50]
    if len(a) == 0 or len(b) == 0:
        raise RuntimeError(f"edge at {t50 * 1e12:.1f} ps does not reach 10% and 90% of vdd")
    return float(b[0] - a[-1])


def measure(data: dict, n: int, vdd: float, info: dict) -> tuple[dict, list[str]]:
    t = data["time"]
    period = info["period"]
    clk, rst, tc, fb = data["v(clk_int)"], data["v(rst)"], data["v(tc)"], data["v(fbdiv)"]
    fails: list[str] = []
    res: dict[str, float] = {}
    # the run starts from all nodes at 0 (uic): rst's first rise, at the start, is not counted
    rf = crossings(t, rst, vdd / 2, False)
    rr = crossings(t, rst, vdd / 2, True)
    rf, rr = rf[rf > 0.2e-9], rr[rr > 0.2e-9]
    if len(rf) != 1 or len(rr) != 1:
        raise RuntimeError(f"rst has {len(rf)} falling and {len(rr)} rising crossings, expected 1 and 1")
    t_rf, t_rr = float(rf[0]), float(rr[0])
    edges = crossings(t, clk, vdd / 2, True)
    edges = edges[(edges > t_rf) & (edges < t_rr)]
    if len(edges) < 3 * n + 2:
        raise RuntimeError(f"only {len(edges)} clock edges while counting, expected {3 * n + 2}")
    gap = edges[0] - t_rf
    if not 0.25 * period < gap < 0.75 * period:
        raise RuntimeError(f"rst falls {gap * 1e12:.1f} ps before the first edge (not near mid-period)")
    ncyc = len(edges)          # edges[i] starts cycle i + 1
    # outputs low while rst is high
    for name, v in (("tc", tc), ("fbdiv", fb)):
        m = ((t > 0.3e-9) & (t < t_rf)) | (t > t_rr + 0.15e-9)
        vmax = float(v[m].max())
        if vmax > 0.1 * vdd:
            fails.append(f"{name} reaches {vmax * 1e3:.0f} mV while rst is high")

    def cycle_of(tx: float) -> tuple[int, float]:
        """The cycle whose starting edge precedes tx, and the latency from that edge."""
        k = int(np.searchsorted(edges, tx)) - 1
        if k < 0:
            return 0, float("nan")
        return k + 1, float(tx - edges[k])

    def expected(residue: int) -> set[int]:
        # cycles c (1..ncyc-1) with c = residue mod n; the edge after the last one is excluded so
        # a late output is not cut off
        return {c for c in range(1, ncyc) if c % n == residue % n}

    half = math.ceil(n / 2)
    specs = {"tc": (tc, n - 1, 0), "fb": (fb, 1, half + 1)}
    frames_bad: set[int] = set()
    for name, (v, r_res, f_res) in specs.items():
        lats, edges_t = [], []
        got = {}
        for rising, residue in ((True, r_res), (False, f_res)):
            xs = crossings(t, v, vdd / 2, rising)
            xs = xs[(xs > t_rf) & (xs < edges[-1])]
            cyc = []
            for x in xs:
                c, lat = cycle_of(x)
                cyc.append(c)
                if c >= 1:
                    lats.append(lat)
                    edges_t.append(edge_time(t, v, x, vdd, rising))
            got[rising] = (xs, cyc)
            exp = expected(residue)
            if sorted(cyc) != sorted(exp):
                extra = sorted(set(cyc) - exp)
                missing = sorted(exp - set(cyc))
                dup = len(cyc) - len(set(cyc))
                fails.append(f"{name} {'rising' if rising else 'falling'} edges: extra in cycles "
                             f"{extra}, missing in {missing}, {dup} repeated")
                for c in set(extra) | set(missing):
                    frames_bad.add((c - 1) // n)
        if not lats:
            raise RuntimeError(f"{name} has no edges while counting")
        res[f"{name}_lat_ps"] = 1e12 * max(lats)
        res[f"{name}_edge_ps"] = 1e12 * max(edges_t)
        if max(lats) > LAT_MAX:
            fails.append(f"{name} latency {max(lats) * 1e12:.1f} ps > {LAT_MAX * 1e12:.0f} ps")
        # glitches: between transitions the output must stay within 10% of its rail. Windows start
        # 100 ps after a clock edge that moves the output (or 60 ps + 3 edge times if later).
        settle = max(100e-12, LAT_MAX + 3 * max(edges_t))
        move_cycles = expected(r_res) | expected(f_res)
        worst = 0.0
        for c in range(1, ncyc):
            t0 = edges[c - 1] + (settle if c in move_cycles else 0.0)
            t1 = edges[c] if c < ncyc else edges[-1]
            if t1 <= t0:
                continue
            m = (t >= t0) & (t < t1)
            if not np.any(m):
                continue
            # level expected in cycle c
            if name == "tc":
                high = (c % n) == (n - 1) % n
            else:
                high = 1 <= (c % n) <= half
            dev = float((vdd - v[m]).max()) if high else float(v[m].max())
            worst = max(worst, dev)
        res[f"{name}_glitch_pct"] = 100.0 * worst / vdd
        if worst > 0.1 * vdd:
            fails.append(f"{name} leaves its rail by {100 * worst / vdd:.1f}% of vdd between edges")
        if name == "tc":
            xr, _ = got[True]
            xf, _ = got[False]
            highs = [float(xf[xf > a][0] - a) for a in xr if np.any(xf > a)]
            if not highs:
                raise RuntimeError("tc has no complete pulse while counting")
            res["tc_high_cycles"] = float(np.max(np.abs(np.array(highs) / period - 1.0))) + 1.0
            if abs(res["tc_high_cycles"] - 1.0) > 0.15:
                fails.append(f"tc is high for {res['tc_high_cycles']:.2f} clock periods, not 1")
        else:
            xr, _ = got[True]
            xf, _ = got[False]
            highs = [float(xf[xf > a][0] - a) for a in xr if np.any(xf > a)]
            if highs:
                res["fb_duty_pct"] = 100.0 * float(np.mean(highs)) / (n * period)
    res["frames_ok"] = float(3 - len({f for f in frames_bad if f < 3}))
    # power: two whole frames, from the edge starting cycle n to the one starting cycle 3n
    t0, t1 = edges[n - 1], edges[3 * n - 1]
    m = (t >= t0) & (t <= t1)
    i_mean = -float(np.trapezoid(data["i(vdd)"][m], t[m]) / (t[m][-1] - t[m][0]))
    res["power_uw"] = 1e6 * vdd * i_mean
    # clk_int input: charge over rising edges in the counted span
    q = []
    for e in edges[n: n + 4]:
        w = (t >= e - period / 4) & (t <= e + period / 4)
        q.append(np.trapezoid(data["i(vckm)"][w], t[w]))
    res["clk_cin_ff"] = 1e15 * float(np.mean(q)) / vdd
    return res, fails


def one_run(corner: str, n: int, fg: float, base: Path, wire: float | None):
    tag = f"_n{n}_f{round(fg * 1000)}"
    rundir = base / tag.lstrip("_")
    rundir.mkdir(parents=True, exist_ok=True)
    deck, info = deck_text(corner, n, fg * 1e9, rundir, wire)
    data = spice.run(deck, rundir, tstop=info["tstop"])
    return tag, info, data


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--n", type=int, nargs="+", default=list(range(10, 21)))
    ap.add_argument("--freq-ghz", type=float, nargs="+", default=None,
                    help="clock frequencies run for every N in --n (default 6.0 GHz; tt adds 5.0 GHz "
                         "for the power check)")
    ap.add_argument("--slow-ghz", type=float, nargs="*", default=[2.5],
                    help="low clock frequencies, run for --slow-n only (default 2.5 GHz: the line's "
                         "lowest target; TSPC holds its state on node capacitance)")
    ap.add_argument("--slow-n", type=int, nargs="*", default=[10, 15, 20])
    ap.add_argument("--wire", type=float, default=None,
                    help="override the corner's wire-load multiplier (default the corner's)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2)")
    ap.add_argument("--rundir", default=None, help="run folder (default build/counter_tb/<corner>)")
    args = ap.parse_args()
    if not 1 <= args.jobs <= 2:
        ap.error("--jobs must be 1 or 2")
    freqs = args.freq_ghz or ([6.0, 5.0] if args.corner == "tt" else [6.0])
    cv = spice.corner_values(args.corner)
    vdd = cv["vdd"]
    base = Path(args.rundir) if args.rundir else spice.rundir_for("counter_tb") / args.corner
    start = time.monotonic()
    print(f"corner = {args.corner}  (transistors, schematic, pre-layout; vdd {vdd} V, {cv['temp']} C)")
    failures: list[str] = []
    jobs = [(n, fg) for fg in freqs for n in args.n]
    jobs += [(n, fg) for fg in args.slow_ghz for n in args.slow_n if (n, fg) not in jobs]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futs = [(n, fg, pool.submit(one_run, args.corner, n, fg, base, args.wire)) for n, fg in jobs]
        for n, fg, fut in futs:
            tag = f"_n{n}_f{round(fg * 1000)}"
            try:
                _, info, data = fut.result()
                res, fails = measure(data, n, vdd, info)
            except Exception as exc:  # a run or a measurement that fails is a failure
                failures.append(f"N {n}, {fg} GHz: {exc}")
                print(f"run_failed{tag} = 1", flush=True)
                continue
            for k, v in res.items():
                print(f"{k}{tag} = {v:.4g}", flush=True)
            failures += [f"N {n}, {fg} GHz: {f}" for f in fails]
            if args.corner == "tt" and abs(fg - 5.0) < 1e-9 and res["power_uw"] > POWER_MAX:
                failures.append(f"N {n}, 5 GHz: power {res['power_uw']:.0f} uW > {POWER_MAX:.0f} uW")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"failures = {len(failures)}", flush=True)
    for f in failures:
        print(f"FAIL: {f}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
