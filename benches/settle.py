#!/usr/bin/env python3
"""Start-up settling against the intended operating point (the startup bench's `post` script).

Reads startup_op.dat (the operating point), startup.dat (the transient) and run.log's line
'settle: nodes NAME1 NAME2 ...' from $SIGNOFF_DIR; missing files or lines stop the script.
"""
import os

import wrdata

TOL = 5e-3  # settling: the last instant a node lies more than this from its operating point


def fail(msg):
    wrdata.fail("settle.py", msg)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    log = os.path.join(folder, "run.log")
    if not os.path.exists(log):
        fail(f"missing file {log}")
    names = None
    for line in open(log, errors="replace"):
        if line.startswith("settle: nodes"):
            names = line.split()[2:]
    if not names:
        fail("run.log has no 'settle: nodes ...' line")
    ref = wrdata.rows("settle.py", os.path.join(folder, "startup_op.dat"))[0][1:]
    tr = wrdata.rows("settle.py", os.path.join(folder, "startup.dat"))
    if len(ref) != len(names) or len(tr[0]) - 1 != len(names):
        fail(f"{len(names)} nodes named, {len(ref)} in the operating point, {len(tr[0]) - 1} in the transient")
    tend = tr[-1][0]
    worst, worst_node, unsettled = 0.0, None, []
    for i, name in enumerate(names):
        last = 0.0
        for row in tr:
            if abs(row[i + 1] - ref[i]) > TOL:
                last = row[0]
        # a node that ends outside 5 mV never reached its operating point: the run's length,
        # a lower bound that fails the row
        end_err = tr[-1][i + 1] - ref[i]
        if abs(end_err) > TOL:
            unsettled.append((name, end_err))
            last = tend
        if last >= worst:
            worst, worst_node = last, name
    for name, err in unsettled:
        print(f"note: {name} ends {err * 1e3:+.1f} mV from its operating point: not settled within the run")
    print(f"note: slowest node {worst_node}")
    print(f"settle_ns = {worst * 1e9:.1f}")
    print(f"unsettled_nodes = {len(unsettled)}")


if __name__ == "__main__":
    main()
