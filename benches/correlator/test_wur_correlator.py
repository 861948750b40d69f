import os

import cocotb
from cocotb.triggers import Timer

from correlator_scenarios import (CHECK_NS, DRIVE_NS, PERIOD_NS, PHASES_NS, RESET_NS, SCENARIOS, outcome_errors,
                                  run_model)
from logic_bench import level
from step_response import read_response

LOGGED_MISMATCHES = 5       # a run


async def run(dut, scenario, response, phase, log):
    expected = run_model(scenario, response, phase)
    rows = scenario.inputs(response, phase)

    # STATIC PINS, WHILE EN_SEQ IS LOW
    dut.addr.value = scenario.addr
    dut.tol.value = scenario.tol

    mismatches = 0
    for cycle, ((dout, valid, en_seq), want) in enumerate(zip(rows, expected)):
        dut.clk.value = 1
        await Timer(DRIVE_NS, "ns")
        dut.dout.value = dout
        if valid:
            dut.valid.value = 1
        await Timer(RESET_NS - DRIVE_NS, "ns")
        dut.en_seq.value = en_seq
        if not valid:
            dut.valid.value = 0
        await Timer(PERIOD_NS // 2 - RESET_NS, "ns")
        dut.clk.value = 0
        await Timer(CHECK_NS - PERIOD_NS // 2, "ns")

        seen = level(dut.match)
        if seen != want:
            mismatches += 1
            if mismatches <= LOGGED_MISMATCHES:
                log.error("%s at %s, phase %d ns, cycle %d: match is %s, the model gives %d",
                          scenario.name, response.source, phase, cycle, seen, want)
        await Timer(PERIOD_NS - CHECK_NS, "ns")

    errors = outcome_errors(scenario, expected, phase)
    for message in errors:
        log.error("%s at %s, phase %d ns: %s", scenario.name, response.source, phase, message)
    return len(rows), mismatches, int(bool(errors))


@cocotb.test()
async def correlate(dut):
    results = os.environ["CORRELATOR_RESULTS"]
    responses = {}
    for item in os.environ["CORRELATOR_RESPONSES"].split(";"):
        corner, path = item.split("=", 1)
        responses[corner] = read_response(path)

    dut.clk.value = 0
    dut.en_seq.value = 0
    dut.valid.value = 0
    dut.dout.value = 0
    await Timer(PERIOD_NS, "ns")

    total = 0
    with open(results, "a") as handle:
        for corner, response in responses.items():
            for scenario in SCENARIOS:
                for phase in PHASES_NS:
                    cycles, mismatches, wrong = await run(dut, scenario, response, phase, dut._log)
                    handle.write(f"{scenario.name} {corner} {phase} {cycles} {mismatches} {wrong}\n")
                    handle.flush()
                    total += mismatches + wrong
    assert total == 0, f"{total} failures"
