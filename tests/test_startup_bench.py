import os
import pathlib
import re
import subprocess

import pytest

from lazslope import design as designs
from lazslope import netlist
from lazslope.fit import kit as kits
from lazslope.fit import ngspice as spice

DESIGN = "designs/widlar_peaking.toml"
HEADER = [".param vdd=3.3", ".temp 27"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
NO_STATE = "startup: the operating point gives no VOUT above 10 mV, so it is not the state with current"

# startup_us is the last time point outside the band, so it lies up to one step limit of the 1 us ramp's run
# (1.301 ms over 500 steps) before the band's edge
STEP_LIMIT_US = 1301 / 500

# A synthetic sensor of ideal parts. A integrates VDD/vdd from t = 0, so that 2 v(A) - t is the time since VDD
# reached vdd and 2 (t - v(A)) is the length of its ramp. In the bench's operating point, which has no .ic, A leaks
# to -1 V, and VOUT is the DC level there. Once VDD is up, VOUT rises as level (1 + offset) (1 - exp(-t/tau)) with
# tau = settling/ln(100), so that with no offset it enters the 1 % band a settling time after the event. The run
# whose ramp is as long as broken (0 for the release) finds no solution once 0.5 ms have passed and its ramp's
# length is known to within 10 %.
SYNTHETIC = """.subckt widlar_peaking VDD VSS VOUT level=0.6 offset=0 fast=10u slow=10u release=10u broken=-1
BA VSS A I = time > 0 ? v(VDD, VSS)/{vdd} : 0
CA A VSS 1
RA A LEAK 1e15
VLEAK LEAK VSS -1
BSINCE SINCE VSS V = max(2*v(A) - time, 0)
BRAMP RAMP VSS V = 2*(time - v(A))
BOUT VOUT VSS V = v(A) < -0.5 ? {level} : {level}*(1 + {offset})*(1 - exp(-4.605170186*v(SINCE)/(v(RAMP) < 0.5u ? {release} : (v(RAMP) < 0.5m ? {fast} : {slow}))))
BBROKEN BROKEN VSS V = time > 0.5m && abs(v(RAMP) - {broken}) < 0.1*{broken} + 0.25u ? sqrt(-1) : 0
RBROKEN BROKEN VSS 1k
.ends
"""


def synthetic(**values):
    """The synthetic sensor with other defaults, given as ngspice numbers."""
    text = SYNTHETIC
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    return text


def simulate(folder, cell, deck=None):
    """ngspice's output for the startup bench, or another deck, around a cell, one thread in its own folder."""
    lines = (deck or netlist.bench("widlar_peaking", "startup")).splitlines()
    (folder / "deck.cir").write_text("\n".join([lines[0], *HEADER, cell, *lines[1:]]) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder)))
    return done.stdout + done.stderr


def figures(output):
    return {name: float(value) for name, value in FIGURE.findall(output)}


def said(output):
    return [line for line in output.splitlines() if line.startswith("startup:")]


# Settling

@pytest.mark.parametrize("offset, settled", [("0.009", 1.0), ("-0.009", 1.0), ("0.011", 0.0), ("-0.011", 0.0)])
def test_an_end_just_inside_or_outside_the_band(tmp_path, offset, settled):
    found = figures(simulate(tmp_path, synthetic(offset=offset)))
    assert (found["started"], found["released"]) == (settled, settled)


@pytest.mark.parametrize("settling, released", [("0.99m", 1.0), ("1.01m", 0.0)])
def test_the_release_enters_the_band_just_before_or_after_1_ms(tmp_path, settling, released):
    found = figures(simulate(tmp_path, synthetic(release=settling)))
    assert (found["started"], found["released"]) == (1.0, released)


@pytest.mark.parametrize("values, started, released", [
    ({"release": "1.2m"}, 1.0, 0.0),
    ({"fast": "1.2m", "slow": "1.2m"}, 0.0, 1.0),
    ({"fast": "1.2m"}, 0.0, 1.0),
    ({"slow": "1.2m"}, 0.0, 1.0),
])
def test_each_run_has_its_own_verdict(tmp_path, values, started, released):
    found = figures(simulate(tmp_path, synthetic(**values)))
    assert (found["started"], found["released"]) == (started, released)


@pytest.mark.parametrize("settling_us", [50, 300])
def test_the_start_up_time_is_the_waveforms(tmp_path, settling_us):
    # The band's edge lies the settling time after the ramp's end at 1 us
    found = figures(simulate(tmp_path, synthetic(fast=f"{settling_us}u")))
    edge_us = 1 + settling_us
    assert edge_us - STEP_LIMIT_US <= found["startup_us"] <= edge_us
    assert found["started"] == 1.0


# Failures

@pytest.mark.parametrize("level", ["0.009", "0", "-0.6"])
def test_no_figure_without_a_dc_value_of_the_state_with_current(tmp_path, level):
    output = simulate(tmp_path, synthetic(level=level))
    assert not figures(output)
    assert said(output) == [NO_STATE]


def test_a_dc_value_just_above_10_mv_is_settled_about(tmp_path):
    found = figures(simulate(tmp_path, synthetic(level="0.011")))
    assert (found["started"], found["released"]) == (1.0, 1.0)


def test_no_figure_without_an_operating_point(tmp_path):
    output = simulate(tmp_path, SYNTHETIC.replace("v(A) < -0.5 ? {level}", "v(A) < -0.5 ? sqrt(-1)"))
    assert not figures(output)
    assert said(output) == [NO_STATE]


@pytest.mark.parametrize("broken, run", [("1u", 0), ("1m", 1), ("0", 2)])
def test_no_figure_when_a_transient_stops_early(tmp_path, broken, run):
    output = simulate(tmp_path, synthetic(broken=broken))
    assert not figures(output)
    lines = said(output)
    assert len(lines) == 1
    ending = re.fullmatch(r"startup: the transients end at (\S+), (\S+) and (\S+) s, not at 1.301e-3, 2.3e-3 and "
                          r"1.3e-3 s", lines[0])
    ends = [float(value) for value in ending.groups()]
    stops = [1.301e-3, 2.3e-3, 1.3e-3]
    assert ends[run] < stops[run] - 0.5e-3
    assert [end for place, end in enumerate(ends) if place != run] == [
        stop for place, stop in enumerate(stops) if place != run]


@pytest.mark.parametrize("command", ["tran $&limit 1.301m 0 $&limit", "tran $&limit 2.3m 0 $&limit",
                                     "tran 1n 1.3m 0 $&limit"])
def test_no_figure_when_a_transient_makes_no_plot(tmp_path, command):
    # ngspice refuses a negative end time and makes no plot, so the figures would come from the run before
    deck = netlist.bench("widlar_peaking", "startup")
    assert deck.count(command) == 1
    refused = re.sub(r" ([\d.]+m) 0 ", r" -\1 0 ", command)
    output = simulate(tmp_path, SYNTHETIC, deck.replace(command, refused))
    assert "TSTOP is invalid" in output
    assert not figures(output)
    assert len(said(output)) == 1 and said(output)[0].startswith("startup: the transients end at")


def test_no_figure_without_a_node_a_to_hold(tmp_path):
    output = simulate(tmp_path, re.sub(r"\bA\b", "T", SYNTHETIC))
    assert not figures(output)
    assert said(output) == ["startup: node A is not held at 0 V when the release begins"]


# The deck

def test_the_committed_bench_is_the_writers():
    committed = pathlib.Path("benches/widlar_peaking/startup.sp").read_text()
    assert committed == netlist.bench("widlar_peaking", "startup")
    assert committed.splitlines()[0].startswith("* Generated by lazslope.netlist")
    assert "startup" in netlist.BENCHES


# Against a hand estimate

def on_node(cell, net):
    """Each device of a sensor with a terminal on the net, and which of its drain, gate and source are."""
    return {name: {terminal for terminal, end in zip("dgs", ends) if end == net}
            for name, ends in netlist.WIRING[cell].items() if len(ends) == 3 and net in ends}


def instances(design, name):
    """ngspice's names of the PSP devices of each unit of a transistor in the bench."""
    device = design.devices[name]
    arrays = [kind for owner, kind, names in designs.EVERY_ARRAY.values() if owner == design.cell and name in names]
    inside = f"x{arrays[0]}." if arrays else "xstartup."
    assert device.unit.series == 1
    return [f"@n.xdut.{inside}x{name.lower()}_{index}.n{device.unit.model}" for index in range(1, device.units + 1)]


def capacitance(terminals):
    """The signed PSP quantities whose sum is one device's capacitance at a node that holds those of its terminals.
    PSP's cxy for x other than y is -dQx/dVy, so terminals on the same node couple to each other with -cxy."""
    parts = [("+", f"c{x}{x}") for x in sorted(terminals)]
    parts += [("-", f"c{x}{y}") for x in sorted(terminals) for y in sorted(terminals) if x != y]
    for overlap, pair in (("cgsol", {"g", "s"}), ("cgdol", {"g", "d"})):
        if len(pair & terminals) == 1:
            parts.append(("+", overlap))
    parts += [("+", f"cj{x}") for x in ("d", "s") if x in terminals]
    return parts


def estimate_deck(design, kit, includes):
    """An operating point of the sensor, and of a copy of it with node A held at 0 V, that prints MS1's current in
    the copy, node A and the capacitance there."""
    current = " + ".join(f"{device.replace('xdut', 'xheld')}[ids]" for device in instances(design, "MS1"))
    sums = []
    for name, terminals in on_node(design.cell, "A").items():
        for device in instances(design, name):
            terms = " ".join(f"{sign} {device}[{quantity}]" for sign, quantity in capacitance(terminals))
            sums.append(f"let node_a_f = node_a_f {terms}")
    return "\n".join([
        "* Start-up estimate", *kit.libraries(mos="tt", resistor="typ"), *HEADER,
        *(f".include {path}" for path in includes),
        "XDUT VDD 0 VOUT widlar_peaking", "XHELD VDD 0 VHELD widlar_peaking_held", "VDD VDD 0 dc {vdd}",
        "CLOAD VOUT 0 1p", "CHELD VHELD 0 1p", ".control", "set numdgt=7", "op", f"let injected_a = {current}",
        "let node_a_f = 0", *sums, "let node_a_v = v(xdut.a)", "print injected_a node_a_f node_a_v", ".endc",
        ".end"]) + "\n"


@pytest.fixture(scope="module")
def start_up(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    design = designs.read(DESIGN)
    kit = kits.kit()
    includes = [path.resolve() for path in netlist.write_parts(DESIGN, folder / "cells")]

    # The sensor again with node A held at 0 V
    sensor = netlist.sensor(design, DESIGN).replace(".subckt widlar_peaking ", ".subckt widlar_peaking_held ")
    held = folder / "cells" / "widlar_peaking_held.spice"
    held.write_text(sensor.replace("\n.ends\n", "\nVHOLD A VSS 0\n.ends\n"))

    lines = netlist.bench("widlar_peaking", "startup").splitlines()
    bench = "\n".join([lines[0], *kit.libraries(mos="tt", resistor="typ"), *HEADER,
                       *(f".include {path}" for path in includes), *lines[1:]]) + "\n"
    jobs = [spice.Job("startup bench at tt", bench),
            spice.Job("start-up estimate at tt", estimate_deck(design, kit, [*includes, held.resolve()]))]
    return [figures(output) for output in spice.run(jobs, kit, folder / "run", workers=2)]


@pytest.mark.xfail(strict=True, reason="the bench's startup_us at tt, 27 C and 3.3 V is 91.6 us, and the 1 us ramp "
                   "plus MS1's 3.54 mA charging the 0.633 pF at node A to 1.51 V is 1.0003 us, 92 times less. After "
                   "the ramp, MS2 holds A near 0.53 V and the loop waits until M2 has pulled the peaking mirror's "
                   "gates down.")
def test_the_start_up_time_against_a_hand_estimate(start_up):
    bench, estimate = start_up
    assert bench["started"] == 1.0 and bench["released"] == 1.0
    charging_us = 1e6 * estimate["node_a_f"] * estimate["node_a_v"] / estimate["injected_a"]
    estimate_us = 1 + charging_us
    assert 0.5 <= bench["startup_us"] / estimate_us <= 2


def test_the_estimate_reads_a_charged_node_and_a_strong_injector(start_up):
    _, estimate = start_up
    assert 1.4 < estimate["node_a_v"] < 1.6
    assert 0.3e-12 < estimate["node_a_f"] < 2e-12
    assert 1e-3 < estimate["injected_a"] < 10e-3
