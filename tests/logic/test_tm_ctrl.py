import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import SUM_CYCLES, TARGETS, TmCtrl

OUTPUTS = ("tp", "int_rst", "done", "pass", "fail")


def unknown_bits(dut):
    count = 0
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        count += sum(character in "xz" for character in text)
    return count


class Driver:
    """Drives the pins on falling edges and holds the outputs to the model after every rising edge."""

    def __init__(self, dut):
        self.dut = dut
        self.model = TmCtrl()
        self.inputs = (0, 0, 0, 0)

    async def start(self):
        cocotb.start_soon(Clock(self.dut.clk, 20, unit="ns").start())
        self.apply(0, 0, 0, 0)
        self.dut.rst_n.value = 0
        await Timer(45, unit="ns")
        assert unknown_bits(self.dut) == 0
        self.dut.rst_n.value = 1
        await FallingEdge(self.dut.clk)

    def apply(self, tm_en, tm_sel, dp, dn):
        self.inputs = (tm_en, tm_sel, dp, dn)
        self.dut.tm_en.value = tm_en
        self.dut.tm_sel.value = tm_sel
        self.dut.dp.value = dp
        self.dut.dn.value = dn

    async def cycle(self, tm_en, tm_sel, dp=0, dn=0):
        self.apply(tm_en, tm_sel, dp, dn)
        await RisingEdge(self.dut.clk)
        self.model.step(*self.inputs)
        await FallingEdge(self.dut.clk)
        expected = self.model.outputs()
        for name in OUTPUTS:
            actual = getattr(self.dut, name).value
            assert actual.is_resolvable, f"{name} unknown"
            assert int(actual) == expected[name], f"{name} = {int(actual)}, model {expected[name]}"

    async def run_test(self, select, symbols, idle=4):
        for _ in range(idle):
            await self.cycle(0, select)
        for symbol in symbols:
            await self.cycle(1, select, int(symbol > 0), int(symbol < 0))
        return self.model.outputs()


def symbols_for(total, lead=30, trail=6):
    body = [1] * max(total, 0) + [-1] * max(-total, 0)
    body += [0] * (SUM_CYCLES - len(body))
    return [0] * lead + body + [0] * trail


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    dut.rst_n.value = 0
    dut.tm_en.value = 0
    dut.tm_sel.value = 0
    dut.dp.value = 0
    dut.dn.value = 0
    cocotb.start_soon(Clock(dut.clk, 20, unit="ns").start())
    await Timer(50, unit="ns")
    unknown = unknown_bits(dut)
    dut._log.info(f"unknown_outputs = {unknown}")
    print(f"unknown_outputs = {unknown}")
    assert unknown == 0
    assert int(dut.int_rst.value) == 1
    assert int(dut.tp.value) == 0b0011


@cocotb.test()
async def window_edges_for_each_fraction(dut):
    driver = Driver(dut)
    await driver.start()
    # the lead of 30 cycles covers synchronisation, reset and wait, which the model counts exactly
    for select in (0b01, 0b10, 0b00):
        for error in (-3, 2, -2, 3):
            outputs = await driver.run_test(select, symbols_for(TARGETS[select] + error))
            assert outputs["done"] == 1
            assert outputs["pass"] == int(abs(error) <= 2)
            assert outputs["fail"] == int(abs(error) > 2)


@cocotb.test()
async def invalid_code_fails_at_once(dut):
    driver = Driver(dut)
    await driver.start()
    outputs = await driver.run_test(0b11, [0] * 6)
    assert outputs["done"] == 1 and outputs["fail"] == 1 and outputs["pass"] == 0
    outputs = await driver.run_test(0b01, symbols_for(64))
    assert outputs["pass"] == 1


@cocotb.test()
async def both_decisions_fail_the_test(dut):
    driver = Driver(dut)
    await driver.start()
    for _ in range(4):
        await driver.cycle(0, 0b00)
    for _ in range(40):
        await driver.cycle(1, 0b00)
    await driver.cycle(1, 0b00, 1, 1)
    for _ in range(3):
        await driver.cycle(1, 0b00)
    assert driver.model.outputs()["fail"] == 1


@cocotb.test()
async def selection_is_taken_at_the_start_and_flags_clear(dut):
    driver = Driver(dut)
    await driver.start()
    outputs = await driver.run_test(0b01, symbols_for(64))
    assert outputs["pass"] == 1
    # a new selection under a held tm_en starts nothing and leaves the old result
    for _ in range(10):
        await driver.cycle(1, 0b10)
    assert driver.model.outputs()["pass"] == 1
    # dropping tm_en clears the flags, and the next rise takes the new code
    for _ in range(4):
        await driver.cycle(0, 0b10)
    assert driver.model.outputs()["done"] == 0
    outputs = await driver.run_test(0b10, symbols_for(-64), idle=0)
    assert outputs["pass"] == 1 and int(dut.tp.value) == 0b0001


@cocotb.test()
async def random_pins_against_the_model(dut):
    driver = Driver(dut)
    await driver.start()
    generator = random.Random(20261220)
    tm_en, tm_sel = 0, 0
    for _ in range(3000):
        if generator.random() < 0.004:
            tm_en ^= 1
        if generator.random() < 0.02:
            tm_sel = generator.randrange(4)
        dp = int(generator.random() < 0.4)
        dn = int(generator.random() < 0.4) if generator.random() < 0.995 else dp
        if dp and dn and generator.random() < 0.9:
            dn = 0
        await driver.cycle(tm_en, tm_sel, dp, dn)
