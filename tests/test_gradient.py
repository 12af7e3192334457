# ------------------------------------------------------------------------------
# test_gradient.py  threshold gradient check of the placement
# ------------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import subprocess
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


# X10 is drawn 1 um by 1 um, and the slack is 1 % either way
@pytest.mark.parametrize("size", ["w", "l"])
@pytest.mark.parametrize("value", [1.0099, 0.9901])
def test_sizes_just_inside_the_slack_match(size, value):
    sizes = {"w": 1, "l": 1} | {size: value}
    found = extracted(replace=("ps=2.9 w=1 l=1", f"ps=2.9 w={sizes['w']} l={sizes['l']}"))
    matching = gradient.match(schematic(), found)
    assert matching.pairs["X10"].name == "INVP0_1"


@pytest.mark.parametrize("size", ["w", "l"])
@pytest.mark.parametrize("value", [1.0101, 0.9899])
def test_sizes_just_past_the_slack_fail(size, value):
    sizes = {"w": 1, "l": 1} | {size: value}
    found = extracted(replace=("ps=2.9 w=1 l=1", f"ps=2.9 w={sizes['w']} l={sizes['l']}"))
    with pytest.raises(GradientError, match=f"X10 has {size}={value:g} where INVP0_1 has 1$"):
        gradient.match(schematic(), found)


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


# the tolerance is 1e-5 of the value plus 1 nV: 11 nV at 1 mV, 21 nV at -2 mV, 1 nV at 0
@pytest.mark.parametrize("value, inside, past", [
    (1e-3, 10e-9, 12e-9),
    (-2e-3, 20e-9, 22e-9),
    (0.0, 0.9e-9, 1.1e-9),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_read_back_just_inside_and_past_the_tolerance(value, inside, past, sign):
    values = {"X0": (NMOS, 1e-3), "X1": (PMOS, value)}
    log = "gradient_delvto X0 0.001\ngradient_delvto X1 {:.12e}\n"
    gradient.read_back(log.format(value + sign * inside), values, "run.log")
    with pytest.raises(GradientError, match=r"\(2 of 2 reported\): X1 "):
        gradient.read_back(log.format(value + sign * past), values, "run.log")


@pytest.mark.parametrize("log, message", [
    ("gradient_delvto X0 0.001\ngradient_delvto X1\n", "unreadable line"),
    ("gradient_delvto X0 0.001\ngradient_delvto X1 none\n", "cannot read 'none'"),
    ("gradient_delvto X0 0.001\ngradient_delvto X1 -0.002\ngradient_delvto X2 0.001\n", "3 of 2 reported"),
])
def test_garbled_or_extra_read_back_fails(log, message):
    with pytest.raises(GradientError, match=message):
        gradient.read_back(log, {"X0": (NMOS, 1e-3), "X1": (PMOS, -2e-3)}, "run.log")


def sweep(path, temps, slope=1e-4):
    rows = [" temp-sweep      vref"] + [f" {temp:.8e}  {0.5 + slope * temp:.8e}" for temp in temps]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("temps", [
    [-20, -15, 25, 30, 35, 80],
    [80, 35, 30, 25, -15, -20],
    [-20, 0, 27],
    [27, 50, 80],
], ids=["rising", "falling", "ends at 27", "starts at 27"])
def test_vref_at_room_temperature(tmp_path, temps):
    assert gradient.at_room(sweep(tmp_path / "tc.txt", temps)) == pytest.approx(0.5027, abs=1e-12)


@pytest.mark.parametrize("temps", [[-20, 0, 26.9], [27.1, 50, 80]], ids=["below", "above"])
def test_sweep_without_room_temperature_fails(tmp_path, temps):
    with pytest.raises(GradientError, match="does not include 27 C"):
        gradient.at_room(sweep(tmp_path / "tc.txt", temps))


@pytest.mark.parametrize("text, message", [
    (None, "file missing"),
    (" temp-sweep vref\n 25 0.5025\n 30\n", "truncated or garbled"),
    (" temp-sweep vref\n 25 0.5025\n 30 nan\n", "not a finite number"),
    (" temp-sweep v(other)\n 25 0.5025\n 30 0.5030\n", "no column 'vref'"),
    (" temp-sweep vref\n 25 0.5025\n", "1 rows"),
])
def test_missing_or_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "tc.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(GradientError, match=message):
        gradient.at_room(path)


# ------------------------------------------------------------------------------
# Agreement of the two methods
# ------------------------------------------------------------------------------

BASE = {"vref0_mv": 500.0, "vref63_mv": 600.0}


def compared(changes=None):
    """Runs whose change of VREF is 100 uV by either method, but the changes given in uV."""
    changes = changes or {}
    runs = {"none": gradient.Run("none", "", "", Path("none"), figures=dict(BASE))}
    for axis in gradient.DIRECTIONS:
        for method, name in ((0, axis), (1, f"{axis}_series")):
            figures = {figure: value + 0.1 for figure, value in BASE.items()}
            for (where, code), pair in changes.items():
                if where == axis:
                    figures[f"vref{code}_mv"] = BASE[f"vref{code}_mv"] + pair[method] * 1e-3
            runs[name] = gradient.Run(name, "", "", Path(name), figures=figures)
    return runs


def test_methods_that_agree():
    rows, agreed = gradient.compare(compared())
    assert agreed
    assert [(axis, code) for axis, code, *_ in rows] == [("x", 0), ("x", 63), ("y", 0), ("y", 63)]
    for _, _, first, second, difference, good in rows:
        assert first == pytest.approx(100e-6) and second == pytest.approx(100e-6) and good
        assert difference == pytest.approx(0.0, abs=1e-12)


# the bound is 20 % of the larger change, or 10 uV where that is larger
@pytest.mark.parametrize("pair, good", [
    ((100.0, 80.1), True), ((100.0, 79.9), False),
    ((80.1, 100.0), True), ((79.9, 100.0), False),
    ((-100.0, -80.1), True), ((-100.0, -79.9), False),
    ((-80.1, -100.0), True), ((-79.9, -100.0), False),
    ((5.0, -4.9), True), ((5.0, -5.1), False),
    ((-4.9, 5.0), True), ((-5.1, 5.0), False),
    ((100.0, 50.0), False), ((50.0, -50.0), False),
])
@pytest.mark.parametrize("where", [("x", 0), ("y", 63)], ids=["first row", "last row"])
def test_agreement_just_inside_and_past_the_bound(pair, good, where):
    rows, agreed = gradient.compare(compared({where: pair}))
    assert agreed is good
    for axis, code, first, second, difference, verdict in rows:
        if (axis, code) == where:
            assert (first * 1e6, second * 1e6) == pytest.approx(pair, abs=1e-6)
            assert difference * 1e6 == pytest.approx(abs(pair[0] - pair[1]), abs=1e-6)
            assert verdict is good
        else:
            assert verdict


def test_figure_that_is_not_a_number_disagrees():
    runs = compared()
    runs["y_series"].figures["vref0_mv"] = float("nan")
    rows, agreed = gradient.compare(runs)
    assert not agreed and [good for *_, good in rows] == [True, True, False, True]


@pytest.mark.parametrize("run, figure", [("x_series", "vref63_mv"), ("none", "vref0_mv"), ("y", None)])
def test_missing_run_or_figure_fails(run, figure):
    runs = compared()
    if figure:
        del runs[run].figures[figure]
    else:
        del runs[run]
    with pytest.raises(GradientError, match=f"run {run} has no"):
        gradient.compare(runs)


# ------------------------------------------------------------------------------
# Revision of the work tree
# ------------------------------------------------------------------------------

def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=wakref tests", "-c", "user.email=tests@wakref.invalid",
                    "-c", "commit.gpgsign=false", *words], cwd=folder, check=True, capture_output=True)


@pytest.fixture
def tree(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    for name in ("GIT_DIR", "GIT_WORK_TREE", "GIT_INDEX_FILE"):
        monkeypatch.delenv(name, raising=False)
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "vref.toml").write_text("units = 4\n")
    (tmp_path / "README.md").write_text("vref\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    monkeypatch.chdir(tmp_path)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    return tmp_path, commit


def test_revision_of_a_clean_tree(tree):
    folder, commit = tree
    (folder / "README.md").write_text("vref, changed outside the layout sources\n")
    assert gradient.revision() == (f"commit {commit}, with the design, its generators, the netlist and the "
                                   f"layout script as committed")


@pytest.mark.parametrize("path", ["designs/vref.toml", "netlist/vref.spice", "wakref/layout.py"])
def test_revision_with_changed_layout_sources(tree, path):
    folder, commit = tree
    (folder / path).parent.mkdir(exist_ok=True)
    (folder / path).write_text("changed\n")
    assert gradient.revision().startswith(f"commit {commit} with uncommitted changes")


def test_revision_outside_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(GradientError, match="git rev-parse --short HEAD failed"):
        gradient.revision()


def test_revision_without_a_commit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    git(tmp_path, "init", "-q")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(GradientError, match="git rev-parse --short HEAD failed"):
        gradient.revision()


def test_revision_without_git_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GradientError, match="git was not found"):
        gradient.revision()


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
