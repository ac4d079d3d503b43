# Sequencer bench against a reference model

import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer, ValueChange

PERIOD_NS = 1000
QUARTER_NS = PERIOD_NS // 4
OUTPUTS = ("bias_en", "rf_en", "cc_short", "flag_en")
LEVELS = {
    "OFF": (0, 0, 1, 0),
    "BIAS": (1, 0, 1, 0),
    "RF": (1, 1, 1, 0),
    "SETTLE": (1, 1, 0, 0),
    "RUN": (1, 1, 0, 1),
}
DURATIONS = {"BIAS": 4, "RF": 4, "SETTLE": 3}
ORDER = ("OFF", "BIAS", "RF", "SETTLE", "RUN")


class Model:
    """What the sequencer must do, written apart from the RTL."""

    def __init__(self, durations):
        self.durations = durations
        self.rst_b = 0
        self.en = 0
        self.clear()

    def clear(self):
        self.meta = 0
        self.sync = 0
        self.state = "OFF"
        self.count = 0

    @property
    def cleared(self):
        return not (self.rst_b and self.en)

    def drive(self, rst_b, en):
        self.rst_b, self.en = rst_b, en
        if self.cleared:
            self.clear()

    def edge(self):
        if self.cleared:
            return

        # Leave OFF two edges after en, then count each timed state down
        if self.state == "OFF":
            if self.sync:
                self.state, self.count = "BIAS", 0
        elif self.state in self.durations:
            if self.count == self.durations[self.state] - 1:
                self.state, self.count = ORDER[ORDER.index(self.state) + 1], 0
            else:
                self.count += 1
        self.meta, self.sync = self.en, self.meta

    def outputs(self):
        return LEVELS[self.state]


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.durations = DURATIONS
        self.model = Model(DURATIONS)
        self.checks = 0
        self.failures = 0
        self.edges = 0
        self.last_edge_time = None
        self.clk = 0
        self.changes = []

    def fail(self, message):
        self.failures += 1
        self.dut._log.error("FAIL at %.0f ns: %s", get_sim_time("ns"), message)

    def check(self, where):
        expected = self.model.outputs()
        for name, level in zip(OUTPUTS, expected):
            value = getattr(self.dut, name).value
            self.checks += 1
            if not value.is_resolvable or int(value) != level:
                self.fail(f"{where}: {name} = {value}, model {self.model.state} wants {level}")

    # Watch every output change
    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await ValueChange(signal)
            now = get_sim_time("step")
            self.changes.append((self.edges, name, str(signal.value)))
            self.checks += 1
            on_edge = self.clk == 1 and now == self.last_edge_time
            if not (on_edge or self.model.cleared):
                self.fail(f"{name} changed to {signal.value} away from a clock edge and with no clear")

    # Clock and input primitives
    async def rise(self):
        self.dut.clk.value = 1
        self.clk = 1
        self.edges += 1
        self.last_edge_time = get_sim_time("step")
        self.model.edge()
        await Timer(1, unit="step")

    async def fall(self):
        self.dut.clk.value = 0
        self.clk = 0
        await Timer(1, unit="step")

    async def drive(self, where, rst_b=None, en=None):
        rst_b = self.model.rst_b if rst_b is None else rst_b
        en = self.model.en if en is None else en
        self.dut.rst_b.value = rst_b
        self.dut.en.value = en
        self.model.drive(rst_b, en)
        await Timer(1, unit="ns")
        self.check(where)

    async def wait(self, nanoseconds, where):
        await Timer(nanoseconds, unit="ns")
        self.check(where)

    async def cycles(self, count, where):
        for _ in range(count):
            await Timer(QUARTER_NS, unit="ns")
            await self.rise()
            await self.wait(QUARTER_NS, where)
            await Timer(QUARTER_NS, unit="ns")
            await self.fall()
            await self.wait(QUARTER_NS, where)

    async def until(self, state, where, limit=40):
        for _ in range(limit):
            if self.model.state == state:
                return
            await self.cycles(1, where)
        self.fail(f"{where}: the model never reached {state}")

    async def idle(self, microseconds, where):
        for _ in range(microseconds):
            await self.wait(PERIOD_NS, where)

    def expected_edges(self):
        """Edges after en's rise at which each output switches, from the architecture's table."""
        bias = 3
        rf = bias + self.durations["BIAS"]
        settle = rf + self.durations["RF"]
        run = settle + self.durations["SETTLE"]
        return {"bias_en": bias, "rf_en": rf, "cc_short": settle, "flag_en": run}


async def power_up(bench):
    bench.dut._log.info("power-up with rst_b low")
    bench.dut.clk.value = 0
    await bench.drive("power-up", rst_b=0, en=0)
    await bench.cycles(3, "in reset")
    await bench.drive("reset released", rst_b=1)
    await bench.cycles(6, "en low")


async def full_sequence(bench):
    bench.dut._log.info("full sequence from en")
    start = bench.edges
    bench.changes.clear()
    await bench.drive("en raised", en=1)
    await bench.cycles(20, "sequence")

    # Hold each switching edge to the architecture
    seen = {}
    for edge, name, _ in bench.changes:
        seen.setdefault(name, edge - start)
    for name, edge in bench.expected_edges().items():
        bench.checks += 1
        if seen.get(name) != edge:
            bench.fail(f"{name} switched at edge {seen.get(name)} after en, not {edge}")

    await bench.drive("en dropped with the clock running", en=0)
    await bench.cycles(4, "after en dropped")


async def stopped_clock(bench, state, level):
    where = f"clock stopped {'high' if level else 'low'} in {state}"
    bench.dut._log.info(where)
    await bench.drive(f"{where}, en raised", en=1)
    await bench.until(state, where)
    await bench.cycles(1, where)

    # Stop the clock, then drop en with no edge
    await Timer(QUARTER_NS, unit="ns")
    if level:
        await bench.rise()
    await bench.idle(3, f"{where}, before en drops")
    await bench.drive(f"{where}, en dropped", en=0)
    await bench.idle(3, f"{where}, after en dropped")
    if level:
        await bench.fall()
    await Timer(QUARTER_NS, unit="ns")

    # Restart the clock and enable again
    await bench.cycles(3, f"{where}, clock restarted")
    await bench.drive(f"{where}, enabled again", en=1)
    await bench.until("RUN", f"{where}, enabled again")
    await bench.cycles(2, f"{where}, enabled again")
    await bench.drive(f"{where}, en dropped at the end", en=0)
    await bench.cycles(2, f"{where}, off")


async def reset_in_state(bench, state, clock_running):
    where = f"rst_b dropped in {state}" + ("" if clock_running else " with the clock stopped")
    bench.dut._log.info(where)
    await bench.drive(f"{where}, en raised", en=1)
    await bench.until(state, where)
    await bench.cycles(1, where)
    await bench.drive(where, rst_b=0)
    if clock_running:
        await bench.cycles(3, f"{where}, held")
    else:
        await bench.idle(3, f"{where}, held")
    await bench.drive(f"{where}, released", rst_b=1)
    await bench.until("RUN", f"{where}, restarting")
    await bench.cycles(1, f"{where}, restarted")
    await bench.drive(f"{where}, en dropped at the end", en=0)
    await bench.cycles(2, f"{where}, off")


async def en_low_glitch(bench, state, nanoseconds):
    where = f"{nanoseconds} ns low glitch on en in {state}"
    bench.dut._log.info(where)
    await bench.drive(f"{where}, en raised", en=1)
    await bench.until(state, where)
    await bench.cycles(1, where)

    # Place the glitch across the next rising edge when it is long enough
    if nanoseconds > QUARTER_NS:
        await bench.drive(where, en=0)
        await Timer(QUARTER_NS, unit="ns")
        await bench.rise()
        await bench.wait(nanoseconds - QUARTER_NS - 2, f"{where}, edge during the glitch")
        await bench.drive(f"{where}, en back", en=1)
        await bench.wait(QUARTER_NS, f"{where}, en back")
        await bench.fall()
        await Timer(QUARTER_NS, unit="ns")
    else:
        await bench.drive(where, en=0)
        await bench.wait(nanoseconds - 2, f"{where}, en low")
        await bench.drive(f"{where}, en back", en=1)
    await bench.until("RUN", f"{where}, restarting")
    await bench.cycles(1, f"{where}, restarted")
    await bench.drive(f"{where}, en dropped at the end", en=0)
    await bench.cycles(2, f"{where}, off")


async def en_high_glitch(bench, nanoseconds, edges):
    """A pulse on en shorter than two clock periods must never start the sequence."""
    where = f"{nanoseconds} ns high glitch on en across {edges} edges"
    bench.dut._log.info(where)
    await bench.cycles(2, f"{where}, before")
    await bench.drive(where, en=1)
    elapsed = 1
    for _ in range(edges):
        await Timer(QUARTER_NS, unit="ns")
        await bench.rise()
        await Timer(QUARTER_NS, unit="ns")
        await bench.fall()
        elapsed += 2 * QUARTER_NS + 2
    await bench.wait(nanoseconds - elapsed - 1, f"{where}, en high")
    await bench.drive(f"{where}, en low again", en=0)
    await bench.cycles(20, f"{where}, after")
    bench.checks += 1
    if bench.model.state != "OFF":
        bench.fail(f"{where}: the model left OFF")


async def reenable(bench, count):
    bench.dut._log.info("re-enable %d times", count)
    for index in range(count):
        await bench.drive(f"re-enable {index}", en=1)
        await bench.until("RUN", f"re-enable {index}")
        await bench.cycles(index % 3, f"re-enable {index}, running")
        await bench.drive(f"re-enable {index}, en dropped", en=0)
        await bench.cycles(1 + index % 2, f"re-enable {index}, off")


@cocotb.test()
async def sequencer(dut):
    bench = Bench(dut)

    # Hold the RTL's parameters to the architecture
    for state, cycles in DURATIONS.items():
        bench.checks += 1
        parameter = int(getattr(dut, f"{state}_CYCLES").value)
        if parameter != cycles:
            bench.fail(f"{state}_CYCLES is {parameter}, not {cycles}")
    for name in OUTPUTS:
        cocotb.start_soon(bench.watch(name))

    await power_up(bench)
    await full_sequence(bench)
    for state in ("BIAS", "RF", "SETTLE", "RUN"):
        for level in (0, 1):
            await stopped_clock(bench, state, level)
    for state in ("OFF", "BIAS", "RF", "SETTLE", "RUN"):
        await reset_in_state(bench, state, clock_running=True)
    for state in ("BIAS", "RUN"):
        await reset_in_state(bench, state, clock_running=False)
    for state in ("BIAS", "RF", "SETTLE", "RUN"):
        await en_low_glitch(bench, state, 100)
        await en_low_glitch(bench, state, 600)
    await en_high_glitch(bench, 200, 0)
    await en_high_glitch(bench, 600, 1)
    await en_high_glitch(bench, 1500, 2)
    await reenable(bench, 5)

    # Write the totals for the runner
    dut._log.info("checks %d, failures %d", bench.checks, bench.failures)
    with open(os.environ["SEQ_BENCH_SUMMARY"], "w") as summary:
        json.dump({"checks": bench.checks, "failures": bench.failures}, summary)
    assert bench.failures == 0, f"{bench.failures} of {bench.checks} checks failed"
