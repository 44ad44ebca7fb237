# ----------------------------------------------------------------------------
# logic_train_case.py : one training and one wake on a parameter file
# ----------------------------------------------------------------------------

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer

from tests.rtl.logic_bench import (AT, CAUSE, CONTROL, IDLE, STEP_ZQ, TRAIN, WAKE, WAKE_UP, Byte,
                                   write_words)

CLK_NS = 10.0


def idle_bytes(seen):
    """A write_words taker that keeps pin 0's byte of every word outside the bursts."""
    def take(framed, value):
        if not framed:
            seen.add(value & 0xFF)
        return False
    return take


async def calibrate(byte):
    """ZQ calibration alone, for benches that need only the unit codes."""
    state = await byte.run(TRAIN, steps=STEP_ZQ)
    trained = await byte.codes()
    return {
        "codes": {key: trained[key] for key in ("pd", "odt")},
        "train_cycles": trained["train_cycles"],
        "error": {"step": AT.get(state["error_step"], "none"),
                  "cause": CAUSE.get(state["error_cause"], "none")},
    }


@cocotb.test()
async def train_entry(dut):
    parameters = json.loads(Path(os.environ["LOGIC_TRAIN_PARAMETERS"]).read_text())
    byte = Byte(dut, parameters)
    idle = set()
    cocotb.start_soon(write_words(dut, idle_bytes(idle)))
    await byte.start()

    if os.environ.get("LOGIC_TRAIN_STEPS", "all") == "zq":
        result = await calibrate(byte)
        result["write_idle"] = sorted(idle)
        Path(os.environ["LOGIC_TRAIN_OUT"]).write_text(json.dumps(result, indent=1))
        return

    # the start-up count covers the receivers' own start-up
    startup_cycles = math.ceil(byte.lane.startup_ns() / CLK_NS)
    setting = await byte.read(WAKE)
    await byte.write(WAKE, setting & ~0xFF | min(startup_cycles, 255))

    state = await byte.run(TRAIN)
    trained = await byte.codes()
    trace, _ = byte.sweep_map()
    error = {"step": AT.get(state["error_step"], "none"),
             "cause": CAUSE.get(state["error_cause"], "none")}

    await byte.write(CONTROL, IDLE)
    await Timer(500, unit="ns")
    await byte.write(CONTROL, WAKE_UP)
    await RisingEdge(dut.clk)
    woken = await byte.wait_rest()
    after = await byte.codes()
    if state["error_step"] == 0 and woken["retrain"]:
        error = {"step": AT.get(woken["error_step"], "none"),
                 "cause": CAUSE.get(woken["error_cause"], "none")}

    # one clean wake is the gate check and two strobe checks
    wake_cycles = after["wake_cycles"]
    read_cycles = (wake_cycles - startup_cycles) / 3
    result = {
        "codes": {key: trained[key] for key in ("pd", "odt", "vref", "trim_even", "trim_odd",
                                                "strobe", "gate", "slip", "truncated",
                                                "pins_even", "pins_odd", "slicer_even",
                                                "slicer_odd")},
        "window": trained["window"],
        "pin_window": trained["pin_window"],
        "vref_fail": trained["vref_fail"],
        "train_cycles": trained["train_cycles"],
        "wake_cycles": wake_cycles,
        "startup_cycles": startup_cycles,
        "wake_ns": (wake_cycles - startup_cycles) * CLK_NS,
        "wake_worst_ns": round(9 * read_cycles * CLK_NS, 1),
        "wake_retrain_request": bool(woken["retrain"]),
        "error": error,
        "write_idle": sorted(idle),
        "trace": [[bool(value) for value in row] for row in trace.tolist()],
    }
    Path(os.environ["LOGIC_TRAIN_OUT"]).write_text(json.dumps(result, indent=1))
