import cocotb

from riedge import logic_harness


@cocotb.test()
async def runs(dut):
    await logic_harness.run_job(dut)
