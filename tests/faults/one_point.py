#!/usr/bin/env python3
"""A planted fault's short test: one bench at one point through `signoff sim`, judged by the
verdict signoff prints for one row alone (the bench's other rows may stand on the pending list).

    python3 tests/faults/one_point.py ROW BENCH [signoff sim options: --corner tt --at temp=-40]

Exit 0 when every value of the row is met; exit 1, printing "row ROW missed", when one is
missed; exit 2 when the run gives the row no verdict (a crash or a voided figure is no catch).
"""
import re
import subprocess
import sys

CONFIG = "signoff/txclk.toml"


def main(argv):
    if len(argv) < 2:
        sys.stderr.write(__doc__)
        return 2
    row, bench, options = argv[0], argv[1], argv[2:]
    command = ["signoff", "sim", CONFIG, bench, *options, "--out", f"build/fault_{row}"]
    done = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    sys.stdout.write(done.stdout)
    verdicts = re.findall(rf"^row {re.escape(row)}, (\w+)", done.stdout, re.M)
    if not verdicts:
        print(f"one_point: no verdict for row {row} in `{' '.join(command)}` (exit {done.returncode})")
        return 2
    if "missed" in verdicts:
        print(f"one_point: row {row} missed")
        return 1
    if set(verdicts) != {"met"}:
        print(f"one_point: row {row} neither met nor missed: {', '.join(verdicts)}")
        return 2
    print(f"one_point: row {row} met")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
