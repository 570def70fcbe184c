"""`make sim` from a fresh clone with an empty HOME, stopped at the loop bench's ring decks."""
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VENV = ROOT / "build" / "venv"
POLLS = 600
POLL_S = 0.5


def ring_decks(clone):
    run = clone / "build" / "signoff" / "txclk.sim.loop" / "spec" / "loop"
    return sorted(run.glob("tt_ratio_12*/ring_*.sp"))


def kill_under(folder):
    """Kill every process whose command line or working folder lies in `folder`: signoff starts
    its runs in sessions of their own, so killing make's process group leaves ngspice running."""
    mine = os.getpid()
    for proc in Path("/proc").iterdir():
        if not proc.name.isdigit() or int(proc.name) == mine:
            continue
        try:
            cmdline = (proc / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
            cwd = os.readlink(proc / "cwd")
        except OSError:
            continue
        if str(folder) in cmdline or cwd.startswith(str(folder)):
            try:
                os.kill(int(proc.name), signal.SIGKILL)
            except OSError:
                pass


def test_make_sim_from_fresh_clone(tmp_path):
    assert (VENV / "ready").exists(), f"make's venv {VENV} is missing: run `make unit` first"
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    (clone / "build").mkdir()
    # the venv is shared with this checkout: -o keeps make from remaking it in the clone
    (clone / "build" / "venv").symlink_to(VENV)
    env = dict(os.environ, HOME="")
    env["PATH"] = os.pathsep.join(p for p in env["PATH"].split(os.pathsep)
                                  if not p.startswith(str(VENV)))
    log = (tmp_path / "make_sim.log").open("w")
    proc = subprocess.Popen(["make", "-o", "build/venv/ready", "sim"], cwd=clone, env=env,
                            stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                            start_new_session=True)
    try:
        for _ in range(POLLS):
            if ring_decks(clone) or proc.poll() is not None:
                break
            time.sleep(POLL_S)
        decks = ring_decks(clone)
        ended = proc.poll()
    finally:
        if proc.poll() is None:
            os.killpg(proc.pid, signal.SIGKILL)
        proc.wait()
        kill_under(clone)
        log.close()
    text = (tmp_path / "make_sim.log").read_text()
    assert decks, f"make sim wrote no ring deck (exit {ended}):\n{text[-3000:]}"
    assert (clone / "build" / "gds" / "vco_core.gds").stat().st_size > 0
    assert (clone / "build" / "home").is_dir(), "an empty HOME was not replaced by build/home"
    assert "there is no file" not in text, text[-3000:]
    sys.stdout.write(f"make sim wrote {len(decks)} ring decks, first {decks[0].name}\n")


def test_make_sim_leaves_no_process(tmp_path):
    folder = tmp_path / "held"
    folder.mkdir()
    proc = subprocess.Popen(["sleep", "300"], cwd=folder, start_new_session=True)
    kill_under(folder)
    proc.wait(timeout=10)
    assert proc.returncode == -signal.SIGKILL
