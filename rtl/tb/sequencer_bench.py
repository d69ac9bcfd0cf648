# Sequencer and macro testbench

import random
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

PERIOD_NS = 20
SAE_DELAY_NS = 2.0
SAE_WIDTH_NS = 1.5
STROBE_NS = 4.0
TRIM_CODE = 2
SEED = 20260101

# Sample points after the rising edge: before SAE, at the read strobe, in the low phase
OPEN_NS = 1.0
LOW_NS = 15.0

SEQUENCER_OUTPUTS = ("PRE_N", "WL_EN", "RD", "WEN", "A_Q", "D_Q")
MACRO_OUTPUTS = ("Q",)


@dataclass
class Operation:
    enable: int
    write: int
    address: int
    data: int

    @property
    def kind(self):
        if not self.enable:
            return "idle"
        return "write" if self.write else "read"


def read(address):
    return Operation(1, 0, address, random.getrandbits(16))


def write(address, data):
    return Operation(1, 1, address, data)


def idle(write_enable=0):
    return Operation(0, write_enable, random.getrandbits(4), random.getrandbits(16))


def bits(handle):
    return str(handle.value).upper()


def is_known(handle):
    return set(bits(handle)) <= {"0", "1"}


class SequencerModel:
    """Cycle model of the sequencer outputs at each sample point."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.address = 0
        self.data = 0
        self.kind = "idle"

    def clock(self, operation):
        self.kind = operation.kind
        if operation.enable:
            self.address = operation.address
        if operation.kind == "write":
            self.data = operation.data

    def expected(self, phase):
        values = {"PRE_N": 0, "WL_EN": 0, "RD": 0, "WEN": 0, "A_Q": self.address, "D_Q": self.data}
        if phase == "low" or self.kind == "idle":
            return values
        values["PRE_N"] = 1
        if self.kind == "write":
            values.update(WL_EN=1, WEN=1)
        elif phase == "open":
            values.update(WL_EN=1, RD=1)
        return values


class Scoreboard:
    """Words written to the macro and the Q it must hold."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.words = {}
        self.q = None

    def clock(self, operation):
        if operation.kind == "write":
            self.words[operation.address] = operation.data
        elif operation.kind == "read":
            self.q = self.words.get(operation.address)

    def expected(self, phase, kind):
        # Q before the strobe of a read may still move
        if kind == "read" and phase == "open":
            return {}
        return {} if self.q is None else {"Q": self.q}


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.macro = dut._name != "sequencer"
        self.outputs = MACRO_OUTPUTS if self.macro else SEQUENCER_OUTPUTS
        self.model = Scoreboard() if self.macro else SequencerModel()
        self.cycle = 0
        self.errors = 0

    async def start(self):
        dut = self.dut
        dut.RST_N.value = 0
        self.apply(idle())
        if self.macro:
            dut.TRIM.value = TRIM_CODE
        else:
            dut.SAE.value = 0
            cocotb.start_soon(self.sense_enable())
        cocotb.start_soon(Clock(dut.CLK, PERIOD_NS, unit="ns").start(start_high=False))
        await Timer(PERIOD_NS / 4, unit="ns")
        self.check_known("reset")
        for name in self.outputs:
            cocotb.start_soon(self.watch(name))
        await self.release_reset()

    async def release_reset(self):
        await FallingEdge(self.dut.CLK)
        await Timer(PERIOD_NS / 4, unit="ns")
        self.check_known("reset")
        self.model.reset()
        if not self.macro:
            self.compare(self.model.expected("low"), "reset")
        self.apply(idle())
        self.dut.RST_N.value = 1

    async def watch(self, name):
        # Catch an unknown output between the sample points too
        handle = getattr(self.dut, name)
        while True:
            await handle.value_change
            if not is_known(handle):
                self.error(f"{name} is {bits(handle)} at {get_sim_time('ns'):.3f} ns")

    async def sense_enable(self):
        # Stand in for sae_gen with a pulse after the WL_EN of every read
        dut = self.dut
        while True:
            await RisingEdge(dut.WL_EN)
            await ReadOnly()
            if bits(dut.RD) != "1":
                continue
            await Timer(SAE_DELAY_NS, unit="ns")
            dut.SAE.value = 1
            await Timer(SAE_WIDTH_NS, unit="ns")
            dut.SAE.value = 0

    def apply(self, operation):
        dut = self.dut
        dut.EN.value = operation.enable
        dut.WE.value = operation.write
        dut.A.value = operation.address
        dut.D.value = operation.data

    def check_known(self, phase):
        for name in self.outputs:
            handle = getattr(self.dut, name)
            if not is_known(handle):
                self.error(f"{phase}: {name} is {bits(handle)}")

    def compare(self, expected, phase):
        for name, value in expected.items():
            handle = getattr(self.dut, name)
            if not is_known(handle):
                continue
            actual = int(bits(handle), 2)
            if actual != value:
                self.error(f"{phase}: {name} is {actual:#x}, expected {value:#x}")

    def error(self, message):
        self.errors += 1
        if self.errors <= 20:
            self.dut._log.error(f"cycle {self.cycle} {message}")

    def sample(self, phase, kind):
        self.check_known(phase)
        if self.macro:
            self.compare(self.model.expected(phase, kind), phase)
        else:
            self.compare(self.model.expected(phase), phase)

    async def run(self, operations, move_inputs=False):
        """Run one operation a cycle and check every output at each sample point."""
        dut = self.dut
        operations = list(operations)
        await FallingEdge(dut.CLK)
        self.apply(operations[0])
        for index, operation in enumerate(operations):
            await RisingEdge(dut.CLK)
            self.cycle += 1
            self.model.clock(operation)

            # Move every input twice while CLK is high, 0.2 ns after the edge and 1 ns before it falls
            if move_inputs:
                await Timer(0.2, unit="ns")
                self.apply(idle(random.getrandbits(1)) if random.getrandbits(1) else read(random.getrandbits(4)))
                await Timer(OPEN_NS - 0.2, unit="ns")
            else:
                await Timer(OPEN_NS, unit="ns")
            self.sample("open", operation.kind)

            await Timer(STROBE_NS - OPEN_NS, unit="ns")
            self.sample("strobe", operation.kind)

            if move_inputs:
                await Timer(PERIOD_NS / 2 - STROBE_NS - 1.0, unit="ns")
                self.apply(write(random.getrandbits(4), random.getrandbits(16)))

            # Apply the next operation in the low phase
            await FallingEdge(dut.CLK)
            await Timer(2.0, unit="ns")
            following = operations[index + 1] if index + 1 < len(operations) else idle()
            self.apply(following)
            await Timer(LOW_NS - PERIOD_NS / 2 - 2.0, unit="ns")
            self.sample("low", operation.kind)

    def finish(self):
        self.dut._log.info(f"{self.cycle} cycles, {self.errors} errors")
        assert self.errors == 0, f"{self.errors} output errors"


async def new_bench(dut):
    random.seed(SEED)
    bench = Bench(dut)
    await bench.start()

    # Fill the array first, so that no read returns a word that was never written
    if bench.macro:
        await bench.run(write(address, random.getrandbits(16)) for address in range(16))
    return bench


@cocotb.test()
async def reset(dut):
    """Outputs are known in reset, after it and at every cycle, and a reset mid-cycle idles the macro."""
    bench = await new_bench(dut)
    await bench.run(idle() for _ in range(2))
    await bench.run(random_operations(64))

    # Assert the reset in the high phase of a write and of a read
    for operation in (write(9, 0xA5A5), read(9)):
        await FallingEdge(dut.CLK)
        bench.apply(operation)
        await RisingEdge(dut.CLK)
        await Timer(0.5, unit="ns")
        dut.RST_N.value = 0
        await Timer(0.5, unit="ns")
        bench.model.reset()
        bench.check_known("reset")
        if not bench.macro:
            bench.compare(bench.model.expected("low"), "reset")
        await bench.release_reset()
        await bench.run([read(9), idle()])
    bench.finish()


@cocotb.test()
async def single_read(dut):
    """Reads with idle cycles between them."""
    bench = await new_bench(dut)
    await bench.run([write(address, 0x1111 * address) for address in (0, 5, 10, 15)])
    for address in (0, 5, 10, 15):
        await bench.run([idle(), read(address), idle()])
    bench.finish()


@cocotb.test()
async def single_write(dut):
    """Writes with idle cycles between them, each word read back later."""
    bench = await new_bench(dut)
    for address, data in ((3, 0xFFFF), (12, 0x0000), (6, 0x5A5A), (9, 0xA5A5)):
        await bench.run([idle(), write(address, data), idle()])
    await bench.run([read(3), read(12), read(6), read(9)])
    bench.finish()


@cocotb.test()
async def enable_low(dut):
    """EN low with WE low and high changes nothing, whatever A and D do."""
    bench = await new_bench(dut)
    await bench.run([write(3, 0x0F0F), write(7, 0x1234), read(3)])
    await bench.run(idle(random.getrandbits(1)) for _ in range(16))
    await bench.run([read(3), read(7)])
    bench.finish()


@cocotb.test()
async def read_after_write(dut):
    """A read in the cycle right after a write to the same word, D at the complement."""
    bench = await new_bench(dut)
    for address in range(16):
        data = random.getrandbits(16)
        following = read(address)
        following.data = data ^ 0xFFFF
        await bench.run([write(address, data), following])
    bench.finish()


@cocotb.test()
async def back_to_back_writes(dut):
    """Writes in every cycle, then every word read back."""
    bench = await new_bench(dut)
    await bench.run(write(address, random.getrandbits(16)) for address in range(16))
    await bench.run(write(address, random.getrandbits(16)) for address in (4, 4, 11, 4))
    await bench.run(read(address) for address in range(16))
    bench.finish()


@cocotb.test()
async def back_to_back_reads(dut):
    """Reads in every cycle, the same word twice and neighbouring words."""
    bench = await new_bench(dut)
    await bench.run(write(address, random.getrandbits(16)) for address in range(16))
    await bench.run(read(address) for address in (0, 0, 15, 15, 1, 14, 2, 13))
    await bench.run(read(address) for address in range(16))
    bench.finish()


@cocotb.test()
async def inputs_move_while_clock_high(dut):
    """EN, WE, A and D change in the high phase of every cycle and are ignored."""
    bench = await new_bench(dut)
    await bench.run((write(address, random.getrandbits(16)) for address in range(16)), move_inputs=True)
    await bench.run((read(address) for address in range(16)), move_inputs=True)
    await bench.run(random_operations(64), move_inputs=True)
    bench.finish()


@cocotb.test()
async def random_sequence(dut):
    """Reads, writes and idle cycles in a fixed-seed random order."""
    bench = await new_bench(dut)
    await bench.run(random_operations(400))
    bench.finish()


def random_operations(count):
    operations = []
    for _ in range(count):
        choice = random.random()
        if choice < 0.4:
            operations.append(read(random.getrandbits(4)))
        elif choice < 0.8:
            operations.append(write(random.getrandbits(4), random.getrandbits(16)))
        else:
            operations.append(idle(random.getrandbits(1)))
    return operations
