#!/usr/bin/env python3
"""Development bench for analog/out_buffer.sp: duty, latency, swing and power at one corner."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import spice  # noqa: E402
from measure import edges  # noqa: E402

SETTLE_CYCLES = 3      # input cycles before measuring
MEAS_CYCLES = 6        # input cycles measured
TSTEP = 0.5e-12        # print step; the maximum internal step is the same
SRC_EDGE = 20e-12      # 0-100% edge of the ideal sources ahead of the two vreg inverters


def deck_text(corner: str, vreg: float, freq: float, skew: float = 0.0,
              wire: float | None = None, drv_nf: int = 16) -> tuple[str, float]:
    period = 1.0 / freq
    tstop = (SETTLE_CYCLES + MEAS_CYCLES) * period
    half = period / 2 - SRC_EDGE
    deck = spice.header_text(corner) if wire is None else spice.header_text(corner, wire=wire)
    deck += spice.netlist_text(["out_buffer"])
    deck += f"""
* supplies: block, input drivers, the block's vreg port
Vdd   vdd   0 {{vdd}}
Vline vline 0 {vreg}
Vreg  vreg  0 {vreg}
* complementary inputs through two inverters on vreg, for ring-like edges
Vsp sp 0 pulse(0 {vreg} 0 {SRC_EDGE} {SRC_EDGE} {half} {period})
Vsn sn 0 pulse({vreg} 0 {skew} {SRC_EDGE} {SRC_EDGE} {half} {period})
.subckt drv vline vss i o
N1n m i vss vss nmos_lvt nfin=4 nf=4 $ 16 fins: a sharp edge into the second inverter
N1p m i vline vline pmos_lvt nfin=4 nf=4 $ as N1n
N2n o m vss vss nmos_lvt nfin=4 nf={drv_nf} $ {drv_nf*4} fins by default: edges like a ring stage's into 15 fF
N2p o m vline vline pmos_lvt nfin=4 nf={drv_nf} $ as N2n
Cm m vss {{0.5f*cscale}}
.ends drv
Xdp vline 0 sp dp drv
Xdn vline 0 sn dn drv
* input charge meters
* The resistors across the zero-volt sources carry no current; they give the gate-only input nodes
* a DC conductance, without which the matrix is singular.
Vip dp in_p 0
Vin dn in_n 0
Rip dp in_p 1meg
Rin dn in_n 1meg
* rest of the ring node, and the block's loads
Cring_p dp 0 {{15f*cscale}}
Cring_n dn 0 {{15f*cscale}}
Xdut vdd 0 vreg in_p in_n out clk_int out_buffer
Cout out 0 {{25f*cscale}}
Cclk clk_int 0 {{3f*cscale + 1f*wire*cscale}}
* The run starts from this state (in_p low) without an operating point: the DC solution of the
* OSDI devices needs gmin or source stepping here, which warns of a singular matrix. Nodes not
* listed start at 0 and settle in the first cycle; the settling cycles are not measured.
.ic v(xdp.m)={vreg} v(dp)=0 v(in_p)=0 v(xdn.m)=0 v(dn)={vreg} v(in_n)={vreg}
+ v(out)=0 v(clk_int)={{vdd}}
.options method=trap
.control
set filetype=binary
tran {TSTEP} {tstop} 0 {TSTEP} uic
write run.raw v(in_p) v(in_n) v(out) v(clk_int) i(Vdd) i(Vreg) i(Vip) i(Vin) v(dp)
.endc
.end
"""
    return deck, tstop


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times where v crosses level in the given direction (measure.edges.crossings)."""
    return edges.crossings(t, v, level, "rise" if rising else "fall")


def clean_edge_times(t: np.ndarray, v: np.ndarray, lo: float, hi: float) -> np.ndarray:
    """Times of rising edges with hysteresis: v reaches hi after having been at or below lo.
    A glitch that doesn't cross both levels is no edge; a runt or double edge changes the count."""
    times = []
    armed = False
    for k in range(len(v)):
        if v[k] <= lo:
            armed = True
        elif v[k] >= hi and armed:
            times.append(t[k])
            armed = False
    return np.array(times)


def bad_cycles(starts: np.ndarray, edges: np.ndarray) -> int:
    """Number of intervals between consecutive input edges that hold other than one output edge."""
    return int(sum(1 for a, b in zip(starts[:-1], starts[1:])
                   if np.count_nonzero((edges >= a) & (edges < b)) != 1))


def measure(data: dict, vdd: float, vreg: float, freq: float) -> dict[str, float]:
    t = data["time"]
    period = 1.0 / freq
    t0 = SETTLE_CYCLES * period
    t1 = t0 + MEAS_CYCLES * period
    m = (t >= t0) & (t <= t1)
    inp, out, clk = data["v(in_p)"], data["v(out)"], data["v(clk_int)"]
    res: dict[str, float] = {}

    def duty(v, level):
        r = crossings(t, v, level, True)
        f = crossings(t, v, level, False)
        r = r[(r >= t0) & (r <= t1)]
        if len(r) < 2:
            raise RuntimeError("fewer than two rising edges in the measured window")
        highs = []
        for a, b in zip(r[:-1], r[1:]):
            ff = f[(f > a) & (f < b)]
            if len(ff) != 1:
                raise RuntimeError("not exactly one falling edge between two rising edges")
            highs.append((ff[0] - a) / (b - a))
        return 100.0 * float(np.mean(highs))

    res["duty_out_pct"] = duty(out, vdd / 2)
    res["duty_clk_pct"] = duty(clk, vdd / 2)

    def latency(src_rising, dst, dst_rising):
        s = crossings(t, inp, vreg / 2, src_rising)
        s = s[(s >= t0) & (s <= t1 - period)]
        d = crossings(t, dst, vdd / 2, dst_rising)
        lats = []
        for ts in s:
            nxt = d[d > ts]
            if len(nxt) == 0:
                raise RuntimeError("no output edge after an input edge")
            lats.append(nxt[0] - ts)
        if not lats:
            raise RuntimeError("no input edge in the measured window")
        lats = np.array(lats)
        if lats.max() > period / 2:
            raise RuntimeError("an output edge lags its input edge by more than half a period")
        return 1e12 * float(lats.max())

    res["lat_clk_ps"] = latency(False, clk, True)
    res["lat_out_ps"] = latency(True, out, True)

    r10 = crossings(t, inp, 0.1 * vreg, True)
    r90 = crossings(t, inp, 0.9 * vreg, True)
    r10 = r10[(r10 >= t0) & (r10 <= t1 - period)]
    rises = [r90[r90 > a][0] - a for a in r10 if np.any(r90 > a)]
    res["edge_in_ps"] = 1e12 * float(np.mean(rises))

    r10 = crossings(t, out, 0.1 * vdd, True)
    r90 = crossings(t, out, 0.9 * vdd, True)
    r10 = r10[(r10 >= t0) & (r10 <= t1 - period)]
    rises = [r90[r90 > a][0] - a for a in r10 if np.any(r90 > a)]
    res["edge_out_ps"] = 1e12 * float(np.mean(rises))

    res["swing_out_pct"] = 100.0 * float(out[m].max() - out[m].min()) / vdd
    res["swing_clk_pct"] = 100.0 * float(clk[m].max() - clk[m].min()) / vdd
    # one clean rising edge of out each input cycle (from in_p's rising edges), and of clk_int each
    # cycle from in_p's falling edges; the latencies are well under a period, so the intervals hold
    r_in = crossings(t, inp, vreg / 2, True)
    f_in = crossings(t, inp, vreg / 2, False)
    r_in = r_in[(r_in >= t0) & (r_in <= t1)]
    f_in = f_in[(f_in >= t0) & (f_in <= t1)]
    res["cycles_out_bad"] = float(bad_cycles(r_in, clean_edge_times(t, out, 0.3 * vdd, 0.7 * vdd)))
    res["cycles_clk_bad"] = float(bad_cycles(f_in, clean_edge_times(t, clk, 0.3 * vdd, 0.7 * vdd)))

    # mean supply currents over whole measured cycles (sources report current into their + node)
    tm = t[m]
    span = tm[-1] - tm[0]
    res["ivdd_ua"] = -1e6 * float(np.trapezoid(data["i(vdd)"][m], tm) / span)
    res["ivreg_ua"] = -1e6 * float(np.trapezoid(data["i(vreg)"][m], tm) / span)
    res["power_uw"] = vdd * res["ivdd_ua"] + vreg * res["ivreg_ua"]

    # input capacitance: charge into the input over one rising edge (edge window: half a period)
    for name, key in (("cin_p_ff", "i(vip)"), ("cin_n_ff", "i(vin)")):
        node = inp if name == "cin_p_ff" else data["v(in_n)"]
        r = crossings(t, node, vreg / 2, True)
        r = r[(r >= t0) & (r <= t1 - period)]
        q = []
        for a in r:
            w = (t >= a - period / 4) & (t <= a + period / 4)
            q.append(np.trapezoid(data[key][w], t[w]))
        res[name] = 1e15 * float(np.mean(q)) / vreg
    return res


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--vreg", type=float, nargs="+", default=[0.40, 0.47])
    ap.add_argument("--freq-ghz", type=float, nargs="+", default=[2.5, 5.0, 5.5])
    ap.add_argument("--skew-ps", type=float, default=0.0,
                    help="delay of in_n's source against in_p's (diagnostic; default 0)")
    ap.add_argument("--wire", type=float, default=None,
                    help="override the corner's wire-load multiplier (diagnostic; default the corner's)")
    ap.add_argument("--drv-nf", type=int, default=16,
                    help="fingers (4 fins each) of the input drivers' last inverter: sets the input edge "
                         "(diagnostic; default 16)")
    ap.add_argument("--rundir", default=None, help="run folder (default build/out_buffer_tb/<corner>)")
    args = ap.parse_args()

    cv = spice.corner_values(args.corner)
    vdd = cv["vdd"]
    base = Path(args.rundir) if args.rundir else spice.rundir_for("out_buffer_tb") / args.corner
    failures: list[str] = []
    print(f"corner = {args.corner}  (transistors, schematic, pre-layout; vdd {vdd} V, {cv['temp']} C)")
    if args.skew_ps or args.wire is not None or args.drv_nf != 16:
        print(f"diagnostic: in_n skew {args.skew_ps} ps, wire "
              f"{args.wire if args.wire is not None else cv['wire']}, driver fingers {args.drv_nf}")
    for vreg in args.vreg:
        for fg in args.freq_ghz:
            tag = f"_v{round(vreg * 1000)}_f{round(fg * 1000)}"
            rundir = base / tag.lstrip("_")
            freq = fg * 1e9
            try:
                deck, tstop = deck_text(args.corner, vreg, freq, args.skew_ps * 1e-12, args.wire,
                                         args.drv_nf)
                data = spice.run(deck, rundir, tstop=tstop)
                res = measure(data, vdd, vreg, freq)
            except Exception as exc:  # a run or a measurement that fails is a failure
                failures.append(f"vreg {vreg} V, {fg} GHz: {exc}")
                print(f"run_failed{tag} = 1")
                continue
            for k, v in res.items():
                print(f"{k}{tag} = {v + 0.0:.4g}")
            if not 45.0 <= res["duty_out_pct"] <= 55.0:
                failures.append(f"duty_out{tag} {res['duty_out_pct']:.2f}% outside 45-55%")
            if res["lat_clk_ps"] > 40.0:
                failures.append(f"lat_clk{tag} {res['lat_clk_ps']:.1f} ps > 40 ps")
            for s in ("swing_out_pct", "swing_clk_pct"):
                if res[s] < 95.0:
                    failures.append(f"{s}{tag} {res[s]:.1f}% < 95%")
            for s in ("cycles_out_bad", "cycles_clk_bad"):
                if res[s] != 0:
                    failures.append(f"{s}{tag} = {res[s]:.0f}")
            for s in ("cin_p_ff", "cin_n_ff"):
                if res[s] > 3.0:
                    failures.append(f"{s}{tag} {res[s]:.2f} fF > 3 fF")
            if args.corner == "tt" and abs(fg - 5.0) < 1e-9 and res["power_uw"] > 400.0:
                failures.append(f"power{tag} {res['power_uw']:.0f} uW > 400 uW")
    print(f"failures = {len(failures)}", flush=True)
    for f in failures:
        print(f"FAIL: {f}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
