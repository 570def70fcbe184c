"""The C bring-up code through ctypes, its register callbacks served on the APB driver."""
import ctypes
import os

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import Timer

from txclk_env import CTRL, Bench, check_locked, load_fit

OK, ERR_ARGUMENT, ERR_BUS, ERR_ID, ERR_TIMEOUT, ERR_BAND, ERR_NO_REFERENCE = range(7)
POLLS = 2000

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint16))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_uint32, ctypes.c_uint16)


class Driver:
    """The library with its two callbacks bound to one bench's bus."""

    def __init__(self, bench):
        path = os.environ.get("TXCLK_LIBRARY")
        if not path:
            raise RuntimeError("TXCLK_LIBRARY is not set")
        self.lib = ctypes.CDLL(path)
        self.bench = bench
        self.errors = []
        self.reads = 0

        # ctypes swallows a callback's exception: keep it and raise it after the call
        def read(addr, value):
            try:
                data, error = resume(bench.apb.read)(addr)
                value[0] = data
                self.reads += 1
                return int(error)
            except Exception as exc:
                self.errors.append(exc)
                return -1

        def write(addr, data):
            try:
                return int(resume(bench.apb.write)(addr, data))
            except Exception as exc:
                self.errors.append(exc)
                return -1

        self.read = READ(read)
        self.write = WRITE(write)

    async def call(self, name, *args):
        function = getattr(self.lib, name)
        function.restype = ctypes.c_int

        def run():
            return function(self.read, self.write, *args)

        result = await bridge(run)()
        if self.errors:
            raise self.errors[0]
        return result


@cocotb.test()
async def c_bringup_walk(dut):
    """Power-up at N = 10, bypass off, ratio change to 12, a loss of reference and recovery
    from holdover, bypass on, power-down; a bad ratio refused without a bus access."""
    bench = Bench(dut, corner="tt", ratio=10)
    await bench.start()
    driver = Driver(bench)

    result = await driver.call("txclk_power_up", 10, 1, POLLS)
    assert result == OK, f"power-up returned {result}"
    assert bench.state() == "LOCKED" and (int(dut.r1.value), int(dut.r0.value)) == (0, 1)
    check_locked(bench, ratio=10, label="N = 10: ")

    result = await driver.call("txclk_set_bypass", 0)
    assert result == OK, f"bypass off returned {result}"
    await Timer(1, "us")
    assert int(dut.bypass.value) == 0, "output still in bypass"

    result = await driver.call("txclk_set_ratio", 12, POLLS)
    assert result == OK, f"ratio change returned {result}"
    assert (int(dut.r1.value), int(dut.r0.value)) == (1, 0)
    check_locked(bench, ratio=12, label="N = 12: ")

    transfers = bench.apb.transfers
    result = await driver.call("txclk_set_ratio", 9, POLLS)
    assert result == ERR_ARGUMENT and bench.apb.transfers == transfers, "ratio 9 not refused"

    # the reference stops for 3 us; recovery waits for it and for the relock
    ref = bench.ref
    start = ref.horizon + 100_000
    ref.stop(start, 3_000_000)
    t = await bench.wait_for(lambda: int(dut.lor.value) == 1, 2, step_ns=25)
    assert t is not None, "lor not raised"
    result = await driver.call("txclk_recover", POLLS)
    assert result == OK, f"recovery returned {result}"
    assert bench.locked() and int(dut.bypass.value) == 0

    result = await driver.call("txclk_set_bypass", 1)
    assert result == OK
    await Timer(1, "us")
    assert int(dut.bypass.value) == 1

    result = await driver.call("txclk_power_down", POLLS)
    assert result == OK, f"power-down returned {result}"
    await Timer(1, "us")
    assert int(dut.vco_en.value) == 0 and int(dut.bias_en.value) == 0
    value, _ = await bench.apb.read(CTRL)
    assert value & 1 == 0


@cocotb.test()
async def c_bringup_band_error(dut):
    """Power-up where no band reaches the target returns the band error, never a hang."""
    bench = Bench(dut, fit=load_fit("tt", 0.4), ratio=8)
    await bench.start()
    driver = Driver(bench)
    result = await driver.call("txclk_power_up", 8, 1, POLLS)
    assert result == ERR_BAND, f"power-up returned {result}"
    assert bench.state() == "ERROR"
