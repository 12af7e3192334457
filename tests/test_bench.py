# ------------------------------------------------------------------------------
# test_bench.py  command benches of vref
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from wakref import bench, design, kit, netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"
PDK_ROOT = str(kit.root())


def test_injectors_found_in_either_terminal_order():
    found = bench.injectors((CASES / "extracted.spice").read_text())
    assert [line.split()[0] for line in found] == ["X1", "X3"]


def test_injectors_in_the_schematic():
    text = netlist.spice(design.expand(design.load(ROOT / "designs" / "vref.toml")))
    assert [line.split()[0] for line in bench.injectors(text)] == ["XSUI1_1", "XSUI2_1"]


def test_dc_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["dc"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_unknown_bench_fails(capsys):
    assert bench.main(["tc"]) == 1
    assert "usage" in capsys.readouterr().err


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.5\n")
    return path


def test_dc_with_one_injector_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "extracted_one_injector.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert bench.main(["dc"]) == 1
    assert "found 1" in capsys.readouterr().err


def test_dc_on_the_schematic(monkeypatch, capsys, tmp_path):
    """The dc bench on the schematic at tt, against a separate operating point of the same circuit."""
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist.spice(design.expand(design.load(ROOT / "designs" / "vref.toml"))))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert bench.main(["dc"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    idd, vout, shift = (float(printed[name]) for name in ("idd_na", "vref_mv", "startup_shift_mv"))

    # second simulation: the supply current as the sum of the branch currents it feeds
    deck = tmp_path / "check.sp"
    trim = " ".join("1.5" if (31 >> bit) & 1 else "0" for bit in range(6))
    deck.write_text("\n".join([
        "* branch currents", header(tmp_path).read_text(), cells.read_text(), "Vdd vdd 0 1.5",
        *[f"VT{bit} t{bit} 0 {value}" for bit, value in enumerate(trim.split())],
        "X1 vdd 0 vref t0 t1 t2 t3 t4 t5 vref", ".control", "op",
        "print @m.x1.xmv1_1.msky130_fd_pr__nfet_01v8_lvt[id]", ".endc", ".end", ""]))
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    output = float(next(line for line in log.splitlines() if line.startswith("@m.x1.xmv1_1")).split("=")[1])
    # the supply feeds the output branch (a = 2) and 3.5 branches of the core, plus the start-up
    assert idd == pytest.approx(output * 1e9 * 5.5 / 2, rel=0.15)
    assert 400 < vout < 800
    assert shift < 0.3
