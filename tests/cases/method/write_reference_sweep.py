"""Write the tt temperature sweep of the committed Widlar-peaking design, as the loop predictor in this tree
solves it, to the file named on the command line.

    python tests/cases/method/write_reference_sweep.py COMMIT OUT
"""
import subprocess
import sys

from lazslope.method import loop

DESIGN = "designs/widlar_peaking.toml"
CORNER = "tt"


def main(commit, out):
    changed = subprocess.run(["git", "status", "--porcelain", "lazslope"], capture_output=True, text=True,
                             check=True).stdout
    if changed:
        raise SystemExit(f"lazslope/ differs from commit {commit}, so the sweep would not be that commit's")
    sweep = loop.temperature_sweep(DESIGN, CORNER)
    lines = [f"# Written by tests/cases/method/write_reference_sweep.py with the loop predictor of commit {commit}.",
             f"# VOUT of {DESIGN} at {CORNER} and {loop.NOMINAL_VDD:g} V, in V, at each temperature of the sweep.",
             f'design = "{DESIGN}"', f'corner = "{CORNER}"', f'commit = "{commit}"',
             f"vdd = {loop.NOMINAL_VDD!r}",
             "temperatures_c = [" + ", ".join(f"{value!r}" for value in sweep.temperatures_c) + "]",
             "vout = [" + ", ".join(f"{value!r}" for value in sweep.vout) + "]",
             f"vout27 = {sweep.vout27_v!r}"]
    with open(out, "w") as stream:
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
