"""The C bring-up code through ctypes, its register callbacks served on the APB driver."""
import ctypes
import os

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import Timer

from txclk_env import CTRL, REF_PS, Bench, check_locked, load_fit

(OK, ERR_ARGUMENT, ERR_BUS, ERR_ID, ERR_TIMEOUT, ERR_BAND, ERR_NO_REFERENCE, ERR_LOSS_OF_LOCK,
 ERR_COUNT, ERR_ACQUIRE_TIMEOUT, ERR_HOLDOVER_TIMEOUT, ERR_RESTART_TIMEOUT, ERR_OFF_TIMEOUT) = range(13)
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


# each failure its own code (design review R4-9)

def hold_ring(bench, state, v, until=None):
    """From the first step in `state`, the ring's control held at v (the plant's vctrl and
    its R-C1 node), until `until` ps after that step when given."""
    held = {}

    def hook(plant):
        if "from" not in held and bench.state() == state:
            held["from"] = plant.t
        if "from" in held and (until is None or plant.t < held["from"] + until):
            plant.loop.x[0] = plant.loop.x[1] = v
    bench.plant.on_step.append(hook)
    return held


def gaps_from(bench, state, every_ps, length_ps, count):
    """From the first step in `state`, `count` reference stops of length_ps every every_ps."""
    done = {}

    def hook(plant):
        if not done and bench.state() == state:
            done["at"] = plant.t
            ref = bench.ref
            first = max(plant.t, ref.horizon) + 200_000
            for k in range(count):
                ref.stop(first + k * every_ps, length_ps)
    bench.plant.on_step.append(hook)
    return done


async def power_up_to_error(dut, bench, polls=POLLS):
    await bench.start()
    driver = Driver(bench)
    result = await driver.call("txclk_power_up", 8, 1, polls)
    return result


@cocotb.test()
async def c_bringup_lock_timeout(dut):
    """Power-up given too few polls for the calibration returns the lock time-out."""
    bench = Bench(dut, corner="tt", ratio=8)
    await bench.start()
    driver = Driver(bench)
    result = await driver.call("txclk_power_up", 8, 1, 5)
    assert result == ERR_TIMEOUT, f"power-up returned {result}"
    assert bench.state() != "LOCKED"


@cocotb.test()
async def c_bringup_loss_of_lock(dut):
    """Locked, the ring held 2 us at the window's top: lol, and the wait returns the loss of
    lock."""
    bench = Bench(dut, corner="tt", ratio=8)
    await bench.start()
    driver = Driver(bench)
    result = await driver.call("txclk_power_up", 8, 1, POLLS)
    assert result == OK, f"power-up returned {result}"
    hold_ring(bench, "LOCKED", 0.80, until=2_000_000)
    t = await bench.wait_for(lambda: int(dut.lol.value) == 1, 10)
    assert t is not None, f"no lol; states {bench.plant.trace[-4:]}"
    result = await driver.call("txclk_wait_lock", POLLS)
    assert result == ERR_LOSS_OF_LOCK, f"wait returned {result}"


@cocotb.test()
async def c_bringup_count_error(dut):
    """Two-edge reference gaps in every search window: the windows are discarded until the
    sequencer gives up, and power-up returns the count error."""
    bench = Bench(dut, corner="tt", ratio=8)
    gaps_from(bench, "BAND_SEARCH", 500_000, 2 * REF_PS, 60)
    result = await power_up_to_error(dut, bench)
    assert result == ERR_COUNT, f"power-up returned {result}; states {bench.plant.trace[-4:]}"
    assert bench.state() == "ERROR"


@cocotb.test()
async def c_bringup_acquire_timeout(dut):
    """The ring held at the window's top through ACQUIRE never locks: power-up returns the
    acquisition time-out."""
    bench = Bench(dut, corner="tt", ratio=8)
    hold_ring(bench, "ACQUIRE", 0.80)
    result = await power_up_to_error(dut, bench, polls=4 * POLLS)
    assert result == ERR_ACQUIRE_TIMEOUT, f"power-up returned {result}; states {bench.plant.trace[-4:]}"
    assert bench.state() == "ERROR"


@cocotb.test()
async def c_bringup_holdover_timeout(dut):
    """The reference lost ten times during the search (8 holdovers are the limit): power-up
    returns the holdover time-out."""
    bench = Bench(dut, corner="tt", ratio=8)
    gaps_from(bench, "BAND_SEARCH", 4_000_000, 1_500_000, 10)
    result = await power_up_to_error(dut, bench, polls=4 * POLLS)
    assert result == ERR_HOLDOVER_TIMEOUT, f"power-up returned {result}; states {bench.plant.trace[-4:]}"
    assert bench.state() == "ERROR"


@cocotb.test()
async def c_bringup_restart_and_off_timeouts(dut):
    """A ratio change polled once sees the old lock still up: the restart time-out; a
    power-down polled once is not yet OFF: the off time-out."""
    bench = Bench(dut, corner="tt", ratio=8)
    await bench.start()
    driver = Driver(bench)
    result = await driver.call("txclk_power_up", 8, 1, POLLS)
    assert result == OK, f"power-up returned {result}"
    result = await driver.call("txclk_set_ratio", 12, 1)
    assert result == ERR_RESTART_TIMEOUT, f"ratio change returned {result}"
    result = await driver.call("txclk_power_down", 1)
    assert result == ERR_OFF_TIMEOUT, f"power-down returned {result}"
