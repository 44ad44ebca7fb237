# ----------------------------------------------------------------------------
# apb_host_cases.py : the logic bench's APB host against apb_stand_in
# ----------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles
from cocotbext.apb import APBSlvErr

from tests.rtl.logic_bench import apb_host, apb_read


async def started(dut):
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    host = apb_host(dut)
    await ClockCycles(dut.clk, 2)
    return host


@cocotb.test()
async def write_then_read(dut):
    host = await started(dut)
    await host.write(0x00, 0xA5C3_1234)
    assert await apb_read(host, dut.prdata, 0x00) == 0xA5C3_1234
    await host.write(0x00, 0x0000_8001)
    assert await apb_read(host, dut.prdata, 0x00) == 0x0000_8001


@cocotb.test(expect_error=APBSlvErr)
async def error_response_fails(dut):
    host = await started(dut)
    await apb_read(host, dut.prdata, 0x04)


@cocotb.test(expect_error=TimeoutError)
async def wait_state_fails(dut):
    host = await started(dut)
    await apb_read(host, dut.prdata, 0x08)


@cocotb.test(expect_error=RuntimeError)
async def unknown_read_data_fails(dut):
    host = await started(dut)
    await apb_read(host, dut.prdata, 0x0C)
