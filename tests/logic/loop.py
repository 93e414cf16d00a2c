"""The logic's loops closed around model/edge.py, one reference cycle at a time."""
from __future__ import annotations

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.edge import Controls, EdgeModel
from model.params import Fit

PS = 1e-12
GLITCH_WIDTH = 100e-12

OUTPUTS = ("band", "trim", "gain", "ndiv", "en", "preset", "step", "rst_line", "rst_count",
           "cp_en", "inj_en", "lock", "lol", "cal_fail", "rd_data", "wide")
SIGNED = ("trim",)


def to_ps(t: float) -> int:
    return int(round(t / PS))


# the sequencer's kv count at the step level (state Count, phase 6)
COUNT_STATE, HIGH_LEVEL_PHASE = 2, 6


class Loop:
    def __init__(self, dut, fit: Fit, count_slip: int = 0):
        self.dut = dut
        self.fit = fit
        self.model = EdgeModel(fit)
        self.t_ref = 1.0 / fit.fref
        self.origin = get_sim_time(unit="ps")
        self.t = 0.0
        self.edge = 0.0
        self.cycles = 0
        self.out: dict[str, int] = {}
        self.writes: list[tuple[int, int, int]] = []
        self.write_now: tuple[int, int] | None = None
        self.rd_addr = 0
        self.fbdiv_rises = 0
        self.after_ref_loss: tuple[float, dict] | None = None
        self.count_slip = count_slip

    def now(self) -> float:
        return (get_sim_time(unit="ps") - self.origin) * PS

    async def wait_until(self, t: float) -> None:
        delay = to_ps(t) - to_ps(self.now())
        if delay > 0:
            await Timer(delay, unit="ps")

    def drive_inputs_low(self) -> None:
        for name in ("ref_clk", "rst_n", "wr_en", "wr_addr", "wr_data", "rd_addr", "fbdiv", "bb",
                     "early", "late", "ref_ok"):
            getattr(self.dut, name).value = 0

    def read_outputs(self) -> dict[str, int]:
        out = {}
        for name in OUTPUTS:
            bits = str(getattr(self.dut, name).value)
            if set(bits) - {"0", "1"}:
                out[name] = -1
            elif name in SIGNED and bits[0] == "1":
                out[name] = int(bits, 2) - (1 << len(bits))
            else:
                out[name] = int(bits, 2)
        return out

    def in_high_count(self) -> bool:
        sequencer = self.dut.u_sequencer
        return (int(sequencer.state.value) == COUNT_STATE
                and int(sequencer.phase.value) == HIGH_LEVEL_PHASE)

    def controls(self) -> Controls:
        o = self.out
        return Controls(band=o["band"], trim=o["trim"], gain=o["gain"], ndiv=o["ndiv"],
                        en=bool(o["en"]), preset=bool(o["preset"]), step=bool(o["step"]),
                        rst_line=bool(o["rst_line"]), rst_count=bool(o["rst_count"]),
                        cp_en=bool(o["cp_en"]), inj_en=bool(o["inj_en"]), wide=bool(o["wide"]))

    def write(self, addr: int, data: int, delay: int = 0) -> None:
        """Present a register write at the rising edge that ends the cycle `delay` cycles after
        the present one."""
        self.writes.append((self.cycles + delay, addr, data))

    async def cycle(self, ref: bool = True, extra: float = 0.0, glitch_lead: float | None = None,
                    at_fall: dict | None = None):
        """One reference period (plus `extra`, a reference phase step), with ref's rising edge at
        its start, or with ref held low. A glitch is a 100 ps pulse that starts glitch_lead before
        the next rising edge; at_fall sets inputs with the falling edge."""
        period = self.t_ref + extra
        start = self.t
        self.edge = start
        end = start + period
        edges = [(start, 1), (start + self.t_ref / 2, 0)] if ref else []
        if glitch_lead is not None:
            t_glitch = end - glitch_lead
            if not start + self.t_ref / 2 < t_glitch < end - GLITCH_WIDTH:
                raise ValueError("a glitch must lie in the low half of ref")
            edges += [(t_glitch, 1), (t_glitch + GLITCH_WIDTH, 0)]

        if ref:
            self.dut.ref_clk.value = 1
        await Timer(1, unit="ps")
        if self.write_now is not None:
            self.dut.wr_en.value = 0
            self.write_now = None
        self.out = self.read_outputs()
        unknown = [k for k, v in self.out.items() if v < 0 and k not in SIGNED]
        if unknown or set(str(self.dut.trim.value)) - {"0", "1"}:
            raise AssertionError(f"outputs unknown in the loop: {unknown}")

        # the count error goes into the first kv count at the step level after a start
        if self.count_slip and self.in_high_count():
            self.model.slip_count(self.count_slip)
            self.count_slip = 0

        events = self.model.run(end, edges, self.controls())
        actions = [(t, "ref_clk", level) for t, level in edges if t > start]
        actions += [(t, name, value) for t, name, value in events]

        # a write or a read address goes out with the falling edge, for the next rising edge
        due = [w for w in self.writes if w[0] == self.cycles]
        if due:
            self.writes = [w for w in self.writes if w[0] != self.cycles]
            _, addr, data = due[0]
            if len(due) > 1:
                raise ValueError("one register write a cycle")
            actions.append((start + self.t_ref / 2, "write", (addr, data)))
        actions.append((start + self.t_ref / 2, "rd_addr", self.rd_addr))
        for name, value in (at_fall or {}).items():
            actions.append((start + self.t_ref / 2 + PS, name, value))
        actions.sort(key=lambda a: a[0])

        for t, name, value in actions:
            await self.wait_until(max(t, start + 2 * PS))
            if name == "write":
                self.dut.wr_addr.value = value[0]
                self.dut.wr_data.value = value[1]
                self.dut.wr_en.value = 1
                self.write_now = value
            elif name == "fbdiv":
                self.dut.fbdiv.value = value
                self.fbdiv_rises += value
            elif name == "ref_ok" and value == 0:
                # the outputs a little after ref_ok falls show what acted without a clock
                self.dut.ref_ok.value = 0
                await Timer(10, unit="ps")
                self.after_ref_loss = (self.now(), self.read_outputs())
            else:
                getattr(self.dut, name).value = value
        await self.wait_until(end)
        self.t = end
        self.cycles += 1
        return self.out

    async def cycles_run(self, n: int, **kwargs) -> dict:
        for _ in range(n):
            await self.cycle(**kwargs)
        return self.out

    async def until(self, condition, limit: int) -> int | None:
        """Cycles until condition(outputs) holds, or None within limit cycles."""
        for k in range(limit):
            await self.cycle()
            if condition(self.out):
                return k + 1
        return None

    async def read(self, addr: int) -> int:
        """A register read: rd_data is registered from rd_addr at each rising edge."""
        self.rd_addr = addr
        await self.cycle()
        await self.cycle()
        return self.out["rd_data"]

    async def reset(self, cycles: int = 4) -> float:
        """rst_n low for some cycles with ref running; it is released with a falling edge of ref.
        Returns the release time."""
        self.drive_inputs_low()
        await self.cycles_run(cycles)
        await self.cycle(at_fall={"rst_n": 1})
        return self.t - self.t_ref / 2 + PS
