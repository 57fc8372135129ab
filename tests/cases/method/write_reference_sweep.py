"""Write the tt temperature sweep of a Widlar-peaking design, as the loop predictor of the checked-out commit solves
it, to the file named on the command line.

    python tests/cases/method/write_reference_sweep.py COMMIT DESIGN OUT

The design is read by that commit's design reader, so a commit older than the design format of today needs a copy
of the design in its own format, at the path that the tests give.
"""
import subprocess
import sys

from lazslope.method import loop

CORNER = "tt"


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def main(commit, design, out):
    if git("rev-parse", "HEAD") != git("rev-parse", f"{commit}^{{commit}}"):
        raise SystemExit(f"the checked-out tree is not commit {commit}")
    if git("status", "--porcelain", "lazslope"):
        raise SystemExit(f"lazslope/ differs from commit {commit}, so the sweep would not be that commit's")
    sweep = loop.temperature_sweep(design, CORNER)
    lines = [f"# Written by tests/cases/method/write_reference_sweep.py with the loop predictor of commit {commit}.",
             f"# VOUT of {design} at {CORNER} and {loop.NOMINAL_VDD:g} V, in V, at each temperature of the sweep.",
             "# The design file given to that commit was a copy in the design format that the commit reads.",
             f'design = "{design}"', f'corner = "{CORNER}"', f'commit = "{commit}"',
             f"vdd = {loop.NOMINAL_VDD!r}",
             "temperatures_c = [" + ", ".join(f"{value!r}" for value in sweep.temperatures_c) + "]",
             "vout = [" + ", ".join(f"{value!r}" for value in sweep.vout) + "]",
             f"vout27 = {sweep.vout27_v!r}"]
    with open(out, "w") as stream:
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
