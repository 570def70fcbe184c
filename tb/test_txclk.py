"""Self-checking cases of the logic, closed around the z-domain model."""
import cocotb
from cocotb.triggers import ClockCycles, Timer

from txclk_env import (BAND, COUNT, CTRL, ID, OUTPUTS, STATUS, TRIM, Bench, load_fit, us)

LOCK_LIMIT_US = 30
RELOCK_LIMIT_US = 10
WINDOW = (0.35, 0.80)


def check_locked(bench, ratio=None, label=""):
    band, trim, _ = bench.expected(ratio)
    dut = bench.dut
    got = (int(dut.band.value), int(dut.trim.value))
    assert got == (band, trim), f"{label}band, trim {got}, the trim rule gives {(band, trim)}"
    assert WINDOW[0] <= bench.vctrl() <= WINDOW[1], f"{label}vctrl {bench.vctrl():.3f} V"
    assert not bench.plant.lock_wrong, f"{label}lock high off frequency at {bench.plant.lock_wrong[:3]} ps"


async def cold_lock(bench, limit_us=LOCK_LIMIT_US):
    await bench.enable()
    t = await bench.wait_for(bench.locked, limit_us + 1)
    assert t is not None, f"no lock in {limit_us} us; states {bench.plant.trace}"
    lock_us = us(t - bench.t_enable)
    assert lock_us <= limit_us, f"lock after {lock_us:.2f} us"
    return lock_us


# ---- reset

@cocotb.test()
async def reset_outputs_known(dut):
    """Every output resolvable in reset and after it, with no reference yet."""
    dut.presetn.value = 0
    from cocotb.clock import Clock
    cocotb.start_soon(Clock(dut.pclk, 20, "ns").start())
    for name in ("refo", "fb", "dn", "sel_pll", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    await Timer(50, "ns")
    unknown = [n for n in OUTPUTS if not getattr(dut, n).value.is_resolvable]
    assert not unknown, f"unknown in reset: {unknown}"
    dut.presetn.value = 1
    await ClockCycles(dut.pclk, 8)
    unknown = [n for n in OUTPUTS if not getattr(dut, n).value.is_resolvable]
    assert not unknown, f"unknown after reset: {unknown}"


# ---- registers

RESERVED = {CTRL: 0xFF80, STATUS: 0xFFF5, BAND: 0xF0FF, TRIM: 0xF8FF}
MAPPED = (CTRL, STATUS, BAND, TRIM, COUNT, ID)


async def snapshot(bench):
    values = {}
    for addr in (CTRL, BAND, TRIM):
        values[addr], error = await bench.apb.read(addr)
        assert not error
    pins = {n: str(getattr(bench.dut, n).value) for n in ("bias_en", "vco_en", "r0", "r1", "bypass")}
    return values, pins


@cocotb.test()
async def registers_refuse_bad_writes(dut):
    """Every reserved bit, the bad ratio, writes to read-only registers and every unmapped
    address get pslverr and change nothing."""
    bench = Bench(dut, reference=True)
    await bench.start()
    value, error = await bench.apb.read(ID)
    assert not error and value == 0x7C01, f"ID {value:#06x}"
    assert not await bench.apb.write(BAND, 0x0500)
    assert not await bench.apb.write(TRIM, 0x0300)
    before = await snapshot(bench)
    misses = []

    for addr, mask in RESERVED.items():
        for bit in range(16):
            if mask >> bit & 1:
                if not await bench.apb.write(addr, 1 << bit):
                    misses.append(f"{addr:#04x} bit {bit} accepted")
    if not await bench.apb.write(CTRL, 0x0018):
        misses.append("ratio code 11 accepted")
    for addr in (COUNT, ID):
        if not await bench.apb.write(addr, 0):
            misses.append(f"write to read-only {addr:#04x} accepted")
    for addr in range(32):
        if addr in MAPPED:
            continue
        if not await bench.apb.write(addr, 0):
            misses.append(f"write to unmapped {addr:#04x} accepted")
        _, error = await bench.apb.read(addr)
        if not error:
            misses.append(f"read of unmapped {addr:#04x} accepted")

    await ClockCycles(dut.pclk, 8)
    after = await snapshot(bench)
    assert not misses, "; ".join(misses[:8])
    assert after == before, f"state changed: {before} -> {after}"

    # the good writes still land
    assert not await bench.apb.write(CTRL, 0x0014)
    value, _ = await bench.apb.read(CTRL)
    assert value == 0x0014, f"CTRL reads {value:#06x}"
    value, _ = await bench.apb.read(BAND)
    assert value >> 8 == 5, f"BAND reads {value:#06x}"


# ---- cold start

@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], ratio=[8, 10, 12])
async def cold_start(dut, corner, ratio):
    """Lock within 30 us with the trim rule's band and trim, vctrl in the window, no lor."""
    bench = Bench(dut, corner=corner, ratio=ratio)
    await bench.start()
    lock_us = await cold_lock(bench)
    await Timer(2, "us")
    assert bench.locked(), "lock lost after it was set"
    check_locked(bench)
    assert not bench.plant.lor_seen, "lor rose with the reference present"
    dut._log.info("lock after %.2f us, band %d trim %d vctrl %.3f", lock_us,
                  int(dut.band.value), int(dut.trim.value), bench.vctrl())
