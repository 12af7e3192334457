# ------------------------------------------------------------------------------
# test_bench.py  command benches of vref
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from wakref import acm, bench, design, kit, netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"
DESIGN = ROOT / "designs" / "vref.toml"
FITS = ROOT / "runs" / "fit"
PDK_ROOT = str(kit.root())
NMOS, PMOS = bench.NMOS, bench.PMOS


def extracted(drop=(), add=()):
    lines = [line for line in (CASES / "extracted.spice").read_text().splitlines() if line.split()[0] not in drop]
    return bench.transistors(lines[:-1] + list(add) + lines[-1:])


def schematic():
    return netlist.spice(design.expand(design.load(DESIGN)))


# ------------------------------------------------------------------------------
# Start-up devices
# ------------------------------------------------------------------------------

def test_startup_devices_by_their_nets_and_the_traced_copy():
    assert bench.startup_devices(extracted()) == {f"X{index}" for index in range(1, 16)} | {"X50", "X52", "X53"}


def test_startup_devices_in_the_schematic():
    devices = bench.transistors(schematic().splitlines())
    found = bench.startup_devices(devices)
    assert {"XSUI1_1", "XSUI2_1", "XSUI3_1", "XSUIS_1", "XSUPD_1", "XSURS_1", "XSUC_1", "XSUSW_1", "XSUPU1_1"} <= found
    assert {device.name for device in devices if device.name.startswith("XSUQ")} <= found
    assert not any(name.startswith("XM") for name in found)


@pytest.mark.parametrize("drop, add, count", [
    (["X1"], [], 2),
    (["X1", "X52", "X53"], [], 0),
    ([], ["X43 gc st sui VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4"], 4),
])
def test_injectors_other_than_one_each_to_gc_g34_and_g12_fail(drop, add, count):
    with pytest.raises(bench.BenchError, match=f"found {count}, feeding"):
        bench.startup_devices(extracted(drop, add))


def test_missing_injector_switch_fails():
    with pytest.raises(bench.BenchError, match="injector switch .* found 0$"):
        bench.startup_devices(extracted(drop=["X50"]))


def test_broken_copy_stack_fails():
    with pytest.raises(bench.BenchError, match="from X15 cannot be traced past a_1210_10702#"):
        bench.startup_devices(extracted(drop=["X11"]))


# ------------------------------------------------------------------------------
# Devices and stacks of the headroom row
# ------------------------------------------------------------------------------

def roles(items):
    found = {}
    for item in items:
        found.setdefault(item.role, []).append(item)
    return found


def test_headroom_roles_in_the_extraction():
    devices = extracted()
    found = roles(bench.judged(devices, bench.startup_devices(devices)))
    assert {role: [item.probe.name for item in items] for role, items in found.items()} == {
        "M1": ["X16"], "M2": ["X17", "X18"], "M2C": ["X19"],
        "MP1": ["X20"], "MP2": ["X25"], "MP3": ["X28"], "MPO": ["X33", "X36"]}
    assert all(item.units == 4 and item.ratio == pytest.approx(0.42 / 80) for item in found["MPO"])
    assert (found["MPO"][0].a, found["MPO"][0].b) == ("vdd", "vref")


def test_headroom_roles_in_the_schematic():
    chosen = design.load(DESIGN)
    devices = bench.transistors(schematic().splitlines())
    found = roles(bench.judged(devices, bench.startup_devices(devices)))
    assert len(found["MPO"]) == chosen["mirror"]["output"]
    assert len(found["MP2"]) == chosen["mirror"]["m2"]
    assert {item.units for role in bench.BRANCHES for item in found[role]} == {chosen["pmos_unit"]["series"]}


@pytest.mark.parametrize("drop, add, message", [
    (["X19"], [], r"\(M2C\)"),
    (["X28", "X29", "X30", "X31"], [], r"\(MP3\)"),
    (["X22"], [], "from X20 cannot be traced past a_n410_4202#"),
    ([], ["X41 a_990_4202# gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20"], "cannot be traced past a_990_4202#"),
    ([], ["X41 a_5_1# gp a_5_2# VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20"], "units on no stack traced from VDD: X41$"),
    (["X21"], ["X21 a_n410_2102# gp a_n410_4202# VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20"],
     r"X20 \(MP1\) has units of unequal size"),
])
def test_broken_headroom_devices_fail(drop, add, message):
    devices = extracted(drop, add)
    with pytest.raises(bench.BenchError, match=message):
        bench.judged(devices, bench.startup_devices(devices))


@pytest.mark.parametrize("line, message", [
    ("X1 a b c d sky130_fd_pr__nfet_01v8_lvt w=4 l=x", "no readable w and l"),
    ("X1 a b c sky130_fd_pr__nfet_01v8_lvt d w=4 l=8.5", "garbled device line"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8_lvt w=0 l=8.5", "must be positive"),
])
def test_garbled_device_line_fails(line, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.transistors([line])


def test_continuation_line_is_read():
    device, = bench.transistors(bench.lines_of("X1 a b c d sky130_fd_pr__nfet_01v8_lvt\n+ w=4 l=8.5\n"))
    assert (device.w, device.l) == (4.0, 8.5)


# ------------------------------------------------------------------------------
# Saturation margin
# ------------------------------------------------------------------------------

def fit_file(folder, device="nfet_01v8_lvt", corner="tt", isq=100e-9):
    lines = [f'device = "{device}"', f'corner = "{corner}"', "v0 = 1.0", "kvt = -1e-3"]
    for temp in (-20.0, 30.0, 80.0):
        lines += ["[[point]]", f"temp = {temp}", f"isq = {isq}"]
    (Path(folder) / f"{device}-{corner}.toml").write_text("\n".join(lines) + "\n")
    return folder


def single(name="X17"):
    return bench.Judged("M2", bench.Device(name, "d2", "g12", "x", NMOS, 4.0, 8.5), 4.0 / 8.5, "d2", "x")


def stack(name="X33"):
    return bench.Judged("MPO", bench.Device(name, "vdd", "gp", "a_1#", PMOS, 0.42, 20.0), 0.42 / 80, "vdd", "vref", 4)


def values(item, vds, current=1e-9):
    probe = f"@m.x1.{item.probe.name.lower()}.m{item.probe.model}[id]"
    if item.a == "vdd":
        return {probe: -current, "v(vdd)": 1.2, "v(vref)": 1.2 - vds}
    return {probe: current, f"v(x1.{item.a})": 0.3 + vds, f"v(x1.{item.b})": 0.3}


def test_saturation_voltage_by_hand():
    ut = float(acm.thermal_voltage(27.0))
    # i_f of 0, 3 and 8 give U_T (3 + 1), U_T (3 + 2) and U_T (3 + 3)
    assert bench.saturation_voltage(1e-15, 100e-9, 4 / 8.5, 27.0) == pytest.approx(4 * ut, rel=1e-6)
    assert bench.saturation_voltage(3 * 100e-9 * 4 / 8.5, 100e-9, 4 / 8.5, 27.0) == pytest.approx(5 * ut)
    assert bench.saturation_voltage(-8 * 100e-9 * 4 / 8.5, 100e-9, 4 / 8.5, 27.0) == pytest.approx(6 * ut)


@pytest.mark.parametrize("current, isq, ratio", [(math.nan, 1e-7, 0.5), (1e-9, 0.0, 0.5), (1e-9, 1e-7, -0.5)])
def test_saturation_voltage_of_garbled_input_fails(current, isq, ratio):
    with pytest.raises(bench.BenchError):
        bench.saturation_voltage(current, isq, ratio, 27.0)


@pytest.mark.parametrize("item", [single(), stack()], ids=["single", "stack"])
@pytest.mark.parametrize("offset", [1e-6, -1e-6])
def test_margin_just_past_the_saturation_voltage(tmp_path, item, offset):
    fit_file(tmp_path)
    fit_file(tmp_path, "pfet_01v8_lvt", isq=10e-9)
    isq = 100e-9 if item.probe.model == NMOS else 10e-9
    vsat = bench.saturation_voltage(1e-9, isq, item.ratio, 27.0)
    (margin, vds, found, judged), = bench.margins([item], values(item, vsat + offset), "tt", 27.0, tmp_path)
    assert judged is item and found == pytest.approx(vsat)
    assert margin == pytest.approx(offset, abs=1e-9)
    assert math.copysign(1, margin) == math.copysign(1, offset)


@pytest.mark.parametrize("order", [(0.10, 0.30), (0.30, 0.10)])
def test_margin_of_each_item_in_either_order(tmp_path, order):
    fit_file(tmp_path)
    fit_file(tmp_path, "pfet_01v8_lvt", isq=10e-9)
    items = [single(), stack()]
    found = bench.margins(items, values(items[0], order[0]) | values(items[1], order[1]), "tt", 27.0, tmp_path)
    assert [entry[3] for entry in found] == items
    for (margin, vds, vsat, _), wanted in zip(found, order):
        assert vds == pytest.approx(wanted) and margin == pytest.approx(wanted - vsat)


@pytest.mark.parametrize("key", ["@m.x1.x33.msky130_fd_pr__pfet_01v8_lvt[id]", "v(vref)"])
def test_missing_printed_value_fails(tmp_path, key):
    printed = values(stack(), 0.3)
    printed.pop(key)
    with pytest.raises(bench.BenchError, match=r"printed no .* for X33 \(MPO\)"):
        bench.margins([stack()], printed, "tt", 27.0, fit_file(tmp_path, "pfet_01v8_lvt"))


def test_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="headroom"):
        bench.margins([single()], values(single(), 0.3), "ss", 27.0, fit_file(tmp_path))
    (tmp_path / "nfet_01v8_lvt-tt.toml").write_text("device = \n")
    with pytest.raises(bench.BenchError, match="headroom"):
        bench.margins([single()], values(single(), 0.3), "tt", 27.0, tmp_path)


def test_project_fit_gives_the_unit_current():
    assert 80e-9 < bench.specific_current(NMOS, "tt", 27.0, FITS) < 130e-9


# ------------------------------------------------------------------------------
# The dc bench
# ------------------------------------------------------------------------------

def test_dc_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["dc", "--fits", str(FITS)]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["tc", "--fits", "runs/fit"], ["dc"], ["dc", "runs/fit"], ["dc", "--fits"],
                                  ["dc", "--folder", "runs/fit"]])
def test_unknown_bench_or_no_fit_folder_fails(capsys, argv):
    assert bench.main(argv) == 1
    assert "usage: python3 -m wakref.bench {dc} --fits FOLDER" in capsys.readouterr().err


def test_missing_fit_folder_fails(monkeypatch, capsys, tmp_path):
    settings(monkeypatch, tmp_path, CASES / "extracted.spice")
    assert bench.main(["dc", "--fits", str(tmp_path / "fit")]) == 1
    assert f"--fits: no fit folder {tmp_path / 'fit'}" in capsys.readouterr().err


def test_dc_reads_the_fit_folder_given(monkeypatch, capsys, tmp_path):
    """An empty fit folder stops the bench at the first I_SQ it needs, naming that folder."""
    settings(monkeypatch, tmp_path, CASES / "extracted.spice")
    (tmp_path / "fit").mkdir()
    monkeypatch.setattr(bench, "simulate", lambda folder, name, text: {"idd": 40.0, "vout": 560.0})
    assert bench.main(["dc", "--fits", str(tmp_path / "fit")]) == 1
    assert f"headroom: {tmp_path / 'fit'}/" in capsys.readouterr().err


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.5\n")
    return path


def settings(monkeypatch, tmp_path, netlist_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")


def test_dc_without_the_injector_fails(monkeypatch, capsys, tmp_path):
    settings(monkeypatch, tmp_path, CASES / "extracted_no_injector.spice")
    assert bench.main(["dc", "--fits", str(FITS)]) == 1
    assert "found 0" in capsys.readouterr().err


def test_dc_with_a_garbled_temperature_fails(monkeypatch, capsys, tmp_path):
    settings(monkeypatch, tmp_path, CASES / "extracted.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    assert bench.main(["dc", "--fits", str(FITS)]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


def operating_point(tmp_path, name, text, vdd, prints):
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}", header(tmp_path).read_text(), text, f"Vdd vdd 0 {vdd}",
        *[f"VT{bit} t{bit} 0 {vdd if (31 >> bit) & 1 else 0}" for bit in range(6)],
        "X1 vdd 0 vref t0 t1 t2 t3 t4 t5 vref", ".control", "op", *(f"print {name}" for name in prints),
        ".endc", ".end", ""]))
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    found = {}
    for line in log.splitlines():
        key, equals, value = line.partition(" = ")
        if equals and key.strip() in prints:
            found[key.strip()] = float(value)
    assert set(found) == set(prints)
    return found


def test_dc_on_the_schematic(monkeypatch, capsys, tmp_path):
    """The dc bench on the schematic at tt, against separate operating points of the same circuit."""
    cells = tmp_path / "cells.spice"
    cells.write_text(schematic())
    settings(monkeypatch, tmp_path, cells)
    assert bench.main(["dc", "--fits", str(FITS)]) == 0
    out = capsys.readouterr().out.splitlines()
    printed = {name: float(value) for name, value in (line.split(" = ") for line in out if " = " in line)}
    least = {line.split()[0]: float(line.split()[-1]) for line in out if line.startswith("  ")}
    assert set(least) == {*bench.SINGLES, *bench.BRANCHES}
    assert printed["headroom_mv"] == pytest.approx(min(least.values()), abs=1e-3)

    # the supply current as the sum of the mirror branches, each a multiple of the output stack
    output, idd = "@m.x1.xmv1_1.msky130_fd_pr__nfet_01v8_lvt[id]", "i(vdd)"
    full = operating_point(tmp_path, "full", cells.read_text(), 1.5, [output, idd])
    mirror = design.load(DESIGN)["mirror"]
    stacks = mirror["m1"] + mirror["m2"] + mirror["m3"] + mirror["output"]
    assert printed["idd_na"] == pytest.approx(full[output] * 1e9 * stacks / mirror["output"], rel=0.15)
    assert printed["idd_na"] == pytest.approx(-full[idd] * 1e9, rel=1e-4)
    assert 400 < printed["vref_mv"] < 800 and printed["startup_shift_mv"] < 0.3

    # the start-up current against the circuit without any device whose name starts with SU
    bare = "\n".join(line for line in cells.read_text().splitlines() if not line.startswith("XSU"))
    without = operating_point(tmp_path, "bare", bare, 1.5, [idd])
    assert printed["startup_idd_na"] == pytest.approx((without[idd] - full[idd]) * 1e9, abs=1e-3)
    # the off switch SUIS feeds GP a few picoamperes from its well, so the
    # difference can fall just below zero
    assert -0.05 < printed["startup_idd_na"] < 1.0

    # MP2 by hand at 1.2 V: V_SD = 1.2 V - V(GP), W/L = w / (N l), I_SQ between
    # the fit's points on a log scale, as I_SQ grows about exponentially with T
    unit = design.load(DESIGN)["pmos_unit"]
    first = f"@m.x1.xmp2_1_1.m{PMOS}[id]"
    low = operating_point(tmp_path, "low", cells.read_text(), 1.2, ["v(x1.gp)", first])
    points = tomllib.loads((FITS / "pfet_01v8_lvt-tt.toml").read_text())["point"]
    isq = math.exp(np.interp(27.0, [point["temp"] for point in points], [math.log(point["isq"]) for point in points]))
    level = abs(low[first]) / (isq * unit["w"] / (unit["series"] * unit["l"]))
    vsat = 8.617333e-5 * 300.15 * (3 + math.sqrt(1 + level))
    assert least["MP2"] == pytest.approx((1.2 - low["v(x1.gp)"] - vsat) * 1e3, abs=0.05)


# ------------------------------------------------------------------------------
# Least margin picked by the dc bench
# ------------------------------------------------------------------------------

# Every judged device of the extraction sees 0.3 V. Its current is set by its
# inversion level, so its V_sat is U_T (3 + sqrt(1 + level)).
HEADROOM_NETS = {"v(vdd)": 1.2, "v(vref)": 0.9, "v(x1.g12)": 0.3, "v(x1.x)": 0.3, "v(x1.d2)": 0.6,
                 "v(x1.gp)": 0.9, "v(x1.gc)": 0.9, "v(x1.g34)": 0.9}


def headroom_values(levels):
    devices = bench.transistors(bench.lines_of((CASES / "extracted.spice").read_text()))
    printed = dict(HEADROOM_NETS)
    for item in bench.judged(devices, bench.startup_devices(devices)):
        isq = bench.specific_current(item.probe.model, "tt", 27.0, FITS)
        current = levels.get(item.probe.name, 1) * isq * item.ratio
        printed[bench.vector(item.probe)] = -current if item.probe.model == PMOS else current
    return printed


def margin_mv(level):
    return (0.3 - float(acm.thermal_voltage(27.0)) * (3 + math.sqrt(1 + level))) * 1e3


ONLY = {"M1": "X16", "M2C": "X19", "MP1": "X20", "MP2": "X25", "MP3": "X28"}


@pytest.mark.parametrize("levels, least", [
    ({"X16": 48, "X17": 8, "X33": 8}, ONLY | {"M2": "X17", "MPO": "X33"}),
    ({"X36": 48, "X18": 8}, ONLY | {"M2": "X18", "MPO": "X36"}),
], ids=["first", "last"])
def test_dc_prints_the_least_margin_in_either_order(monkeypatch, capsys, tmp_path, levels, least):
    settings(monkeypatch, tmp_path, CASES / "extracted.spice")
    printed = headroom_values(levels)

    def simulate(folder, name, text):
        if name == "dc":
            assert all(f"print {key}" in text for key in printed)
            assert "alter vdd dc=1.2" in text
            return {"idd": 40.0, "vout": 560.0, **printed}
        return {"idd": 39.9, "vout": 560.1}

    monkeypatch.setattr(bench, "simulate", simulate)
    assert bench.main(["dc", "--fits", str(FITS)]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out if " = " in line)}
    rows = {line.split()[0]: line.split() for line in out if line.startswith("  ")}

    assert figures["headroom_mv"] == pytest.approx(margin_mv(48), abs=1e-4)
    assert {role: row[1] for role, row in rows.items()} == least
    for role, row in rows.items():
        assert float(row[-1]) == pytest.approx(margin_mv(levels.get(row[1], 1)), abs=1e-3)


def test_lowered_supply_moves_vdd_and_the_high_trim_bits_only():
    # code 31 holds bits 0 to 4 high and bit 5 low
    assert bench.lowered(1.2) == ["alter vdd dc=1.2"] + [f"alter vt{bit} dc=1.2" for bit in range(5)]


def test_dc_reads_its_fit_from_the_folder_given(monkeypatch, capsys, tmp_path):
    """A fit folder with four times the I_SQ, named relative to another working directory, quarters the levels."""
    settings(monkeypatch, tmp_path, CASES / "extracted.spice")
    printed = headroom_values({"X16": 48})
    (tmp_path / "fit").mkdir()
    for path in FITS.glob("*fet_01v8_lvt-tt.toml"):
        text = re.sub(r"^isq = (\S+)$", lambda match: f"isq = {float(match.group(1)) * 4!r}", path.read_text(),
                      flags=re.M)
        (tmp_path / "fit" / path.name).write_text(text)
    monkeypatch.setattr(bench, "simulate", lambda folder, name, text: {"idd": 40.0, "vout": 560.0, **printed}
                        if name == "dc" else {"idd": 39.9, "vout": 560.1})
    monkeypatch.chdir(tmp_path)
    assert bench.main(["dc", "--fits", "fit"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["headroom_mv"]) == pytest.approx(margin_mv(12), abs=1e-4)
