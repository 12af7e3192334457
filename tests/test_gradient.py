# ------------------------------------------------------------------------------
# test_gradient.py  threshold gradient check of the placement
# ------------------------------------------------------------------------------

import concurrent.futures
import dataclasses
from pathlib import Path

import pytest

from wakref import gradient, kit, spice
from wakref.gradient import GradientError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gradient"
NMOS  = "sky130_fd_pr__nfet_01v8_lvt"
PMOS  = "sky130_fd_pr__pfet_01v8_lvt"


def schematic():
    items = gradient.read_netlist((CASES / "schematic.spice").read_text(), "schematic.spice")
    return [dataclasses.replace(item, name=item.name[1:]) for item in items]


def extracted(drop=(), add=(), replace=None):
    lines = (CASES / "extracted.spice").read_text().splitlines()
    if replace:
        lines = [line.replace(*replace) for line in lines]
    lines = [line for line in lines if line.split()[0] not in drop]
    text = "\n".join(lines[:-1] + list(add) + lines[-1:])
    return gradient.read_netlist(text, "extracted.spice")


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

def test_matching_by_model_and_nets():
    matching = gradient.match(schematic(), extracted())
    names = {found: mine.name for found, mine in matching.pairs.items()}
    assert names["X0"] == "MP1_1"
    assert names["X5"] == "MP1_2"
    assert names["X3"] == "MV1_1"
    assert names["X9"] == "MV1_2"
    assert names["X8"] == "M1_1"
    assert names["X11"] == "SUC_1"
    assert {names["X2"], names["X6"]} == {"M2_1_1", "M2_1_2"}
    assert len(matching.pairs) == 9
    assert matching.dummies == 2
    assert matching.capacitors == 1


def test_unmatched_device_fails():
    with pytest.raises(GradientError, match="no schematic device for X9"):
        gradient.match(schematic(), extracted(replace=("X9 x VREF", "X9 d2 VREF")))


@pytest.mark.parametrize("drop, add", [
    (("X6",), ()),
    ((), ("X12 x g12 d2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8.5",)),
])
def test_count_that_disagrees_fails(drop, add):
    with pytest.raises(GradientError, match="1 extracted|3 extracted"):
        gradient.match(schematic(), extracted(drop, add))


def test_missing_capacitor_fails():
    with pytest.raises(GradientError, match="capacitor counts differ"):
        gradient.match(schematic(), extracted(drop=("X7",)))


@pytest.mark.parametrize("line, message", [
    ("X12 d2 g12", "garbled"),
    ("X12 d2 g12 x VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=wide", "cannot read"),
    ("X12 d2 g12 x sky130_fd_pr__nfet_01v8_lvt w=4 l=8.5", "3 nets"),
    ("Q1 c b e npn", "garbled line"),
    ("X12 d2 g12 x VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8.5 m=2", "not one device"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(GradientError, match=message):
        extracted(add=(line,))


def test_sizes_that_differ_fail():
    with pytest.raises(GradientError, match="X10 has w=2"):
        gradient.match(schematic(), extracted(replace=("ps=2.9 w=1 l=1", "ps=2.9 w=2 l=1")))


# ------------------------------------------------------------------------------
# Shifts
# ------------------------------------------------------------------------------

POSITIONS = {"A": (0.0, 5.0), "B": (10.0, 1.0), "C": (50.0, 0.0), "P": (100.0, 7.0), "Q": (130.0, 3.0)}
DEVICES = [("A", "n"), ("B", "n"), ("C", "n"), ("P", "p"), ("Q", "p")]

# in mV: NMOS centroid at x 20, y 2; PMOS at x 115, y 5
EXPECTED = {
    "x": {"A": -2.0, "B": -1.0, "C": 3.0, "P": -1.5, "Q": 1.5},
    "y": {"A": 0.3, "B": -0.1, "C": -0.2, "P": 0.2, "Q": -0.2},
}


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("reverse", [False, True])
def test_shift_from_the_centroid_of_each_polarity(axis, reverse):
    positions = dict(reversed(POSITIONS.items())) if reverse else POSITIONS
    devices = DEVICES[::-1] if reverse else DEVICES
    found = gradient.shifts(devices, positions, axis)
    assert found.keys() == EXPECTED[axis].keys()
    for name, value in EXPECTED[axis].items():
        assert found[name] * 1e3 == pytest.approx(value, abs=1e-12)
    for polarity in "np":
        assert sum(found[name] for name, kind in devices if kind == polarity) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("reverse", [False, True])
def test_centroid_of_the_reference_devices_only(reverse):
    # MV1 and MP1 set the centroid; SW1 and SU1 follow it
    positions = {"MV1": (10.0, 0.0), "SW1": (90.0, 0.0), "MP1": (40.0, 0.0), "SU1": (0.0, 0.0)}
    devices = [("MV1", "n"), ("SW1", "n"), ("MP1", "p"), ("SU1", "p")]
    devices = devices[::-1] if reverse else devices
    found = gradient.shifts(devices, positions, "x", reference=gradient.REFERENCE)
    assert found["MV1"] == pytest.approx(0.0) and found["MP1"] == pytest.approx(0.0)
    assert found["SW1"] * 1e3 == pytest.approx(8.0) and found["SU1"] * 1e3 == pytest.approx(-4.0)


def test_polarity_without_reference_device_fails():
    with pytest.raises(GradientError, match="no reference device of polarity p"):
        gradient.shifts([("MV1", "n"), ("SU1", "p")], {"MV1": (0, 0), "SU1": (1, 1)}, "x",
                        reference=gradient.REFERENCE)


def test_delvto_is_negated_for_pmos():
    assert gradient.delvto(1e-3, "n") == 1e-3
    assert gradient.delvto(1e-3, "p") == -1e-3


def test_missing_position_fails():
    positions = {name: place for name, place in POSITIONS.items() if name != "B"}
    with pytest.raises(GradientError, match="no position for B"):
        gradient.shifts(DEVICES, positions, "x")


def test_positions_that_differ_from_the_matched_devices_fail():
    matching = gradient.match(schematic(), extracted())
    positions = {mine.name: (0.0, 0.0) for mine in matching.pairs.values()}
    gradient.check_positions(matching, positions)
    del positions["M1_1"]
    with pytest.raises(GradientError, match="no position for M1_1"):
        gradient.check_positions(matching, positions)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_are_read():
    text = "tc_ppm = 26.1333\ntrim_code = 29\nvhat0_mv = 529.903\n"
    assert gradient.read_figures(text, gradient.FIGURES, "post.log") == {
        "tc_ppm": 26.1333, "trim_code": 29.0, "vhat0_mv": 529.903}


@pytest.mark.parametrize("text, message", [
    ("tc_ppm = 26.1333\nvhat0_mv = 529.903\n", "no trim_code"),
    ("tc_ppm = 26.1333\ntrim_code = many\nvhat0_mv = 529.903\n", "unreadable"),
    ("tc_ppm = nan\ntrim_code = 29\nvhat0_mv = 529.903\n", "not finite"),
    ("", "no tc_ppm, trim_code, vhat0_mv"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(GradientError, match=message):
        gradient.read_figures(text, gradient.FIGURES, "post.log")


def test_read_back_that_misses_a_device_fails():
    values = {"X0": (NMOS, 1e-3), "X1": (PMOS, -2e-3)}
    gradient.read_back("gradient_delvto X0 0.001\ngradient_delvto X1 -0.002\n", values, "run.log")
    with pytest.raises(GradientError, match="X1 reported nothing"):
        gradient.read_back("gradient_delvto X0 0.001\n", values, "run.log")
    with pytest.raises(GradientError, match="X1 0.002 V, not -0.002 V"):
        gradient.read_back("gradient_delvto X0 0.001\ngradient_delvto X1 0.002\n", values, "run.log")


# ------------------------------------------------------------------------------
# Shift in ngspice
# ------------------------------------------------------------------------------

def vth(instance, device, model):
    return f"@m.{instance}.{device}.m{model}[vth]"


def test_delvto_and_gate_sources_raise_both_thresholds(tmp_path):
    """Diodes fed by fixed currents, shifted by delvto and by gate sources, for either polarity.

    delvto must move |V_T| by exactly the shift. The diode voltage follows it
    within 15 %, because delvto also moves the flat-band voltage and the
    threshold term of the mobility (4.5 mV of 5 mV for the PMOS). The idle
    copy of vref in the deck with gate sources gives the values without shift."""
    shift = 5e-3
    netlist = CASES / "pair.spice"
    probes = f"print v(vref) v(x1.pd) {vth('x1', 'x0', NMOS)} {vth('x1', 'x1', PMOS)}"
    idle = f" v(idle_vref) v(xidle.pd) {vth('xidle', 'x0', NMOS)} {vth('xidle', 'x1', PMOS)}"
    bench = "\n".join([
        "* threshold shift of two diodes",
        f".lib {kit.models()} tt",
        f".include {netlist}",
        "Vdd vdd 0 1.5",
        "X1 vdd 0 vref vref",
        ".control",
        "op",
        probes,
        ".endc",
        ".end",
        "",
    ])
    values = {"X0": (NMOS, gradient.delvto(shift, "n")), "X1": (PMOS, gradient.delvto(shift, "p"))}
    decks = {
        "delvto": gradient.delvto_deck(bench, values, gradient.inner_names()),
        "series": gradient.series_deck(bench, netlist.read_text(), values).replace(probes, probes + idle),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip(decks, pool.map(lambda name: spice.run(tmp_path / name, name, decks[name], GradientError),
                                        decks)))
    gradient.read_back(logs["delvto"], values, "delvto")
    printed = {name: {key: every[-1] for key, every in spice.values(log, name, GradientError).items()}
               for name, log in logs.items()}
    shifted, series = printed["delvto"], printed["series"]

    # thresholds, as magnitudes for either polarity
    for device, model in (("x0", NMOS), ("x1", PMOS)):
        moved = shifted[vth("x1", device, model)] - series[vth("xidle", device, model)]
        assert moved == pytest.approx(shift, abs=1e-6)
        assert series[vth("x1", device, model)] == pytest.approx(series[vth("xidle", device, model)], abs=1e-9)

    # diode voltages: V_GS of the NMOS up, the PMOS drain down
    assert series["v(vref)"] - series["v(idle_vref)"] == pytest.approx(shift, rel=0.01)
    assert series["v(x1.pd)"] - series["v(xidle.pd)"] == pytest.approx(-shift, rel=0.01)
    assert shifted["v(vref)"] - series["v(idle_vref)"] == pytest.approx(shift, rel=0.15)
    assert shifted["v(x1.pd)"] - series["v(xidle.pd)"] == pytest.approx(-shift, rel=0.15)
