#!/usr/bin/env python3
"""Envelope detector bench: the 869 MHz detector against the 20 MHz one, in three ngspice runs.

signoff runs this as a command bench, from the project's root, once for each corner and
amplitude. The parts are plain decks in benches/ and run one after the other in the run
folder ($SIGNOFF_DIR):

1. detector_bias.sp, the bias cell's operating point, gives the current that it sinks into
   each detector's IB;
2. detector_20.sp runs the 20 MHz detector from that current, and gives its pad peak;
3. detector_869.sp tunes the lumped antenna, matches its pad peak to the 20 MHz one and runs
   the 869 MHz detector across the same gap.

detector_run.inc carries the corner's models, the cells and each part's result to the next.
measure.py then reads detector_20.dat and detector_869.dat and prints the figures. Any
ngspice error, a missing result or a failed measurement exits non-zero.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|checkvalid|no such vector",
                   re.IGNORECASE)


class BenchError(Exception):
    pass


def result(log, name):
    """The one number that a part echoed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"'{name} = number' appears {len(found)} times in the log, not once")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


def simulate(part, folder, root):
    """Run one part's deck in the run folder; its log text, or BenchError on any ngspice error."""
    deck = os.path.join(root, "benches", f"{part}.sp")
    log_path = os.path.join(folder, f"{part}.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(log_path) as log:
        text = log.read()
    check_log(part, status, text)
    return text


def check_log(part, status, text):
    """BenchError for a non-zero exit or any error line in a part's ngspice log."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if status != 0 or errors:
        raise BenchError(f"{part}: ngspice exit {status}; " + "; ".join(errors[:3]))


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not (folder and os.path.isfile(header) and os.path.isfile(netlist)):
        print("detector.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run "
              "folder and two files", file=sys.stderr)
        return 2
    root = os.getcwd()
    shared = os.path.join(folder, "detector_run.inc")
    with open(shared, "w") as handle:
        handle.write("* written by benches/detector.py for this run: models, cells and "
                     "the results of the parts run so far\n"
                     f'.include "{header}"\n.include "{netlist}"\n'
                     f'.include "{os.path.join(root, "benches", "fixture.inc")}"\n')
    try:
        log = simulate("detector_bias", folder, root)
        feed = {name: result(log, name) for name in ("ib20", "ib869")}
        for name, current in feed.items():
            if not current > measure.BIAS_FLOOR_A:
                raise BenchError(f"the bias cell sinks {current:.3g} A into {name}")
        with open(shared, "a") as handle:
            handle.write(f".param ib20 = {feed['ib20']:.7e} ib869 = {feed['ib869']:.7e}\n")
        peak20 = result(simulate("detector_20", folder, root), "peak20")
        if not peak20 > 0:
            raise BenchError(f"the 20 MHz pad peak is {peak20}")
        with open(shared, "a") as handle:
            handle.write(f".param peak20 = {peak20:.7e}\n")
        peak869 = result(simulate("detector_869", folder, root), "peak869")
    except BenchError as error:
        print(f"detector.py: {error}", file=sys.stderr)
        return 1
    print(f"ib20_na = {feed['ib20'] * 1e9:.6g}")
    print(f"ib869_na = {feed['ib869'] * 1e9:.6g}")
    print(f"peak20 = {peak20:.6g}")
    print(f"peak869 = {peak869:.6g}")
    return measure.main(["measure.py", "detector", folder])


if __name__ == "__main__":
    sys.exit(main())
