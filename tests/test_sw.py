import ctypes
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
(OK, ERR_ARGUMENT, ERR_BUS, ERR_ID, ERR_TIMEOUT, ERR_BAND, ERR_NO_REFERENCE, ERR_LOSS_OF_LOCK,
 ERR_COUNT, ERR_ACQUIRE_TIMEOUT, ERR_HOLDOVER_TIMEOUT, ERR_RESTART_TIMEOUT, ERR_OFF_TIMEOUT) = range(13)
CTRL, STATUS, ID = 0x00, 0x04, 0x14
LOCKED, SEARCH, OFF = 5 << 4, 2 << 4, 0
ERROR, BAND_ERR, LOL = 7 << 4, 0x8, 0x2

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint16))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_uint32, ctypes.c_uint16)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    if shutil.which("g++") is None:
        pytest.fail("g++ is not on PATH")
    out = tmp_path_factory.mktemp("sw") / "libtxclk.so"
    subprocess.run(["g++", "-Wall", "-Wextra", "-Werror", "-O2", "-shared", "-fPIC", "-x", "c++",
                    "-o", str(out), str(ROOT / "sw" / "txclk_bringup.c")], check=True)
    return ctypes.CDLL(str(out))


class Device:
    """A register file whose STATUS reads follow a script; the last entry repeats."""

    def __init__(self, status, ident=0x7C01, ctrl=0, fail_read=None):
        self.status = list(status)
        self.ident = ident
        self.ctrl = ctrl
        self.fail_read = fail_read
        self.log = []
        self.read = READ(self._read)
        self.write = WRITE(self._write)

    def _read(self, addr, value):
        self.log.append(("r", addr))
        if addr == self.fail_read:
            return 1
        if addr == STATUS:
            value[0] = self.status.pop(0) if len(self.status) > 1 else self.status[0]
        elif addr == ID:
            value[0] = self.ident
        elif addr == CTRL:
            value[0] = self.ctrl
        return 0

    def _write(self, addr, data):
        self.log.append(("w", addr, data))
        if addr == CTRL:
            self.ctrl = data & ~0x2
        return 0

    def writes(self, addr):
        return [entry[2] for entry in self.log if entry[0] == "w" and entry[1] == addr]

    def reads(self, addr):
        return sum(1 for entry in self.log if entry == ("r", addr))


def call(library, name, device, *args):
    function = getattr(library, name)
    function.restype = ctypes.c_int
    return function(device.read, device.write, *args)


@pytest.mark.parametrize("divide, bypass, ctrl", [(8, 1, 0x0005), (10, 1, 0x000D), (12, 0, 0x0011)])
def test_power_up_writes_ratio_and_waits_for_lock(library, divide, bypass, ctrl):
    device = Device([SEARCH, SEARCH, SEARCH, LOCKED | 1])
    assert call(library, "txclk_power_up", device, divide, bypass, 100) == OK
    assert device.writes(CTRL) == [ctrl]
    assert device.writes(STATUS) == [0x000A]
    assert device.reads(STATUS) == 4


def test_power_up_polls_exactly_its_bound(library):
    device = Device([SEARCH])
    assert call(library, "txclk_power_up", device, 10, 1, 37) == ERR_TIMEOUT
    assert device.reads(STATUS) == 37


def test_power_up_reports_a_missing_reference(library):
    device = Device([SEARCH | 0x4])
    assert call(library, "txclk_power_up", device, 10, 1, 20) == ERR_NO_REFERENCE


def test_lock_flag_alone_is_not_lock(library):
    # lock bit set while the state still reads ACQUIRE, then LOCKED
    device = Device([(4 << 4) | 1, LOCKED | 1])
    assert call(library, "txclk_wait_lock", device, 10) == OK
    assert device.reads(STATUS) == 2


def test_band_error_ends_the_wait(library):
    device = Device([SEARCH, (7 << 4) | 0x8])
    assert call(library, "txclk_power_up", device, 8, 1, 1000) == ERR_BAND
    assert device.reads(STATUS) == 2


def test_bus_error_stops_at_once(library):
    device = Device([SEARCH], fail_read=STATUS)
    assert call(library, "txclk_power_up", device, 8, 1, 1000) == ERR_BUS
    assert device.reads(STATUS) == 1


def test_wrong_id_writes_nothing(library):
    device = Device([LOCKED | 1], ident=0x1234)
    assert call(library, "txclk_power_up", device, 8, 1, 10) == ERR_ID
    assert not device.writes(CTRL)


@pytest.mark.parametrize("divide", [0, 9, 11, 16])
def test_bad_ratio_touches_no_register(library, divide):
    device = Device([LOCKED | 1], ctrl=0x0011)
    assert call(library, "txclk_power_up", device, divide, 1, 10) == ERR_ARGUMENT
    assert call(library, "txclk_set_ratio", device, divide, 10) == ERR_ARGUMENT
    assert device.log == []


def test_bypass_keeps_the_other_bits(library):
    device = Device([LOCKED | 1], ctrl=0x0011)
    assert call(library, "txclk_set_bypass", device, 1) == OK
    assert call(library, "txclk_set_bypass", device, 0) == OK
    assert device.writes(CTRL) == [0x0015, 0x0011]


def test_ratio_change_waits_for_the_old_lock_to_drop(library):
    device = Device([LOCKED | 1, LOCKED | 1, SEARCH, SEARCH, LOCKED | 1], ctrl=0x0011)
    assert call(library, "txclk_set_ratio", device, 8, 100) == OK
    assert device.writes(CTRL) == [0x0001]
    assert device.reads(STATUS) == 5


def test_power_down_selects_bypass_before_disable(library):
    device = Device([LOCKED | 1, OFF], ctrl=0x0011)
    assert call(library, "txclk_power_down", device, 10) == OK
    assert device.writes(CTRL) == [0x0015, 0x0014]


def test_recovery_restarts_from_error(library):
    device = Device([(7 << 4) | 0x8, SEARCH, LOCKED | 1], ctrl=0x0011)
    assert call(library, "txclk_recover", device, 100) == OK
    assert device.writes(STATUS) == [0x000A]
    assert device.writes(CTRL) == [0x0013]


def test_recovery_waits_for_the_reference_within_its_bound(library):
    device = Device([(6 << 4) | 0x4])
    assert call(library, "txclk_recover", device, 25) == ERR_NO_REFERENCE
    assert device.reads(STATUS) == 25


def test_same_ratio_writes_nothing(library):
    device = Device([LOCKED | 1], ctrl=0x0011)
    assert call(library, "txclk_set_ratio", device, 12, 10) == OK
    assert device.writes(CTRL) == []
    assert device.reads(STATUS) == 1


@pytest.mark.parametrize("cause, result", [(0, ERR_BAND), (1, ERR_COUNT), (2, ERR_ACQUIRE_TIMEOUT),
                                           (3, ERR_HOLDOVER_TIMEOUT)])
def test_each_error_cause_has_its_code(library, cause, result):
    device = Device([SEARCH, ERROR | BAND_ERR | cause << 7])
    assert call(library, "txclk_power_up", device, 8, 1, 1000) == result
    assert device.reads(STATUS) == 2


def test_error_waits_for_the_state_that_carries_its_cause(library):
    # band_err seen before STATUS.state reads ERROR: the cause is read with the state
    device = Device([SEARCH | BAND_ERR, ERROR | BAND_ERR | 2 << 7])
    assert call(library, "txclk_power_up", device, 8, 1, 1000) == ERR_ACQUIRE_TIMEOUT
    assert device.reads(STATUS) == 2


def test_loss_of_lock_ends_the_wait(library):
    device = Device([LOCKED | 1, SEARCH | LOL, LOCKED | 1 | LOL])
    assert call(library, "txclk_wait_lock", device, 100) == OK
    device = Device([SEARCH | LOL, LOCKED | 1 | LOL])
    assert call(library, "txclk_wait_lock", device, 100) == ERR_LOSS_OF_LOCK
    assert device.reads(STATUS) == 1


def test_ratio_change_times_out_on_its_own_code(library):
    device = Device([LOCKED | 1], ctrl=0x0011)
    assert call(library, "txclk_set_ratio", device, 8, 30) == ERR_RESTART_TIMEOUT
    assert device.reads(STATUS) == 30


def test_power_down_times_out_on_its_own_code(library):
    device = Device([LOCKED | 1], ctrl=0x0011)
    assert call(library, "txclk_power_down", device, 12) == ERR_OFF_TIMEOUT
    assert device.reads(STATUS) == 12
