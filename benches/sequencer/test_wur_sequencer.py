import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

from logic_bench import level
from scenarios import SCENARIOS
from sequence_model import OUTPUTS, PERIOD_NS, Waveform

LOGGED_MISMATCHES = 10      # a scenario


async def run(dut, scenario, log):
    waveform = Waveform(scenario.changes)

    # ALIGN ON A RISING EDGE
    await RisingEdge(dut.clk)
    start = get_sim_time("ns")
    await Timer(PERIOD_NS // 20, "ns")
    dut.code.value = scenario.code

    events = [(time, "drive", value) for time, value in scenario.changes]
    events += [(time, "sample", None) for time in scenario.samples()]
    events.sort(key=lambda event: event[0])

    checks = 0
    failures = 0
    for time, kind, value in events:
        wait = start + time - get_sim_time("ns")
        if wait > 0:
            await Timer(wait, "ns")
        if kind == "drive":
            dut.en.value = value
            continue
        expected = waveform.expected(time, scenario.code)
        for name in OUTPUTS:
            seen = level(getattr(dut, name))
            checks += 1
            if seen != expected[name]:
                failures += 1
                if failures <= LOGGED_MISMATCHES:
                    log.error("%s at %d ns: %s is %s, expected %d",
                              scenario.name, time, name, seen, expected[name])

    # END AT A CYCLE BOUNDARY WITH EN LOW
    wait = start + scenario.cycles * PERIOD_NS - get_sim_time("ns")
    if wait > 0:
        await Timer(wait, "ns")
    return checks, failures


@cocotb.test()
async def sequence(dut):
    results = os.environ["SEQUENCER_RESULTS"]
    dut.en.value = 0
    dut.code.value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, "ns").start(start_high=False))

    total = 0
    with open(results, "a") as handle:
        for scenario in SCENARIOS:
            checks, failures = await run(dut, scenario, dut._log)
            handle.write(f"{scenario.name} {checks} {failures}\n")
            handle.flush()
            total += failures
    assert total == 0, f"{total} failed checks"
