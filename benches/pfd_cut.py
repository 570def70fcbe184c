#!/usr/bin/env python3
"""The pfd's dn cut alone at one corner: dn_cut_ns and dn_held_ns."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CUT_MAX_NS = 4.0
HELD_MIN_NS = 14.0

DECK = """\
.include {root}/benches/stimuli.spice
.include {root}/analog/pfd.spice
vdd vdd 0 {{vdd}}
ven en 0 pwl(0 0 0.5n 0 0.6n {{vdd}})
vdlim dlim 0 {{vdd}}
xref ref 0 txclk_ref td=17n
xfb fb 0 txclk_ref td=2n
xpfd vdd 0 ref fb en dlim up upb dnp dnpb dn refo pfd
crefo refo 0 50f
cu up 0 15f
cub upb 0 15f
cd dnp 0 6f
cdb dnpb 0 6f
cdl dn 0 5f
.option method=trap
.control
tran 50p 45n
let vmid = 0.5*v(vdd)[0]
meas tran tcr when v(dnp)=$&vmid rise=2
meas tran tcf when v(dnp)=$&vmid fall=2
meas tran thr when v(dn)=$&vmid rise=2
meas tran thf when v(dn)=$&vmid fall=2
let dn_cut_ns = 1e9*(tcf - tcr)
let dn_held_ns = 1e9*(thf - thr)
echo "dn_cut_ns = $&dn_cut_ns"
echo "dn_held_ns = $&dn_held_ns"
quit
.endc
.end
"""


def fail(message):
    print(f"pfd_cut: {message}")
    sys.exit(1)


def header(corner_name):
    """The kit's model sections, supply and temperature of a corner of the locked limits."""
    limits = tomllib.loads((ROOT / "signoff" / "txclk.limits.toml").read_text())
    corners = {c["name"]: c for c in limits.get("corner", [])}
    if corner_name not in corners:
        fail(f"corner {corner_name} is not in the locked limits")
    c = corners[corner_name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(c.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(c.get("cap"), "cap_typ")
    lines = [f"* pfd dn cut at {corner_name}",
             f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
             f".lib {models}/cornerRES.lib {res}",
             f".lib {models}/cornerCAP.lib {cap}",
             f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    for line in lines[1:4]:
        if not Path(line.split()[1]).is_file():
            fail(f"model file missing: {line.split()[1]}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    args = parser.parse_args()
    deck = header(args.corner) + "\n" + DECK.format(root=ROOT)
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "pfd_cut.sp"
        path.write_text(deck)
        # the kit's PSP and resistor models are OSDI modules, loaded at start-up as the kit's
        # own .spiceinit does
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        init = ["set num_threads=1"]
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            if not (osdi / name).is_file():
                fail(f"OSDI module missing: {osdi / name}")
            init.append(f"osdi '{osdi / name}'")
        (Path(tmp) / ".spiceinit").write_text("\n".join(init) + "\n")
        try:
            run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                 stdin=subprocess.DEVNULL, cwd=tmp, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as exc:
            fail(f"ngspice did not run: {exc}")
    found = dict(re.findall(r"^(dn_cut_ns|dn_held_ns) = ([-+0-9.eE]+)\s*$", run.stdout, re.M))
    if run.returncode != 0 or "failed" in run.stdout or len(found) != 2:
        fail(f"the cut run gave no figures (ngspice exit {run.returncode})")
    cut, held = float(found["dn_cut_ns"]), float(found["dn_held_ns"])
    print(f"dn_cut_ns = {cut:.4f}")
    print(f"dn_held_ns = {held:.4f}")
    if held < HELD_MIN_NS:
        fail(f"the logic's dn ran {held:.2f} ns, not until the reference edge")
    if not 0 < cut <= CUT_MAX_NS:
        fail(f"no dn cut: the pump's dn ran {cut:.2f} ns against {CUT_MAX_NS} ns")


if __name__ == "__main__":
    main()
