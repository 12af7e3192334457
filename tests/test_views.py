# ------------------------------------------------------------------------------
# test_views.py  netlist and layout generators of vref
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from wakref import cli, design, layout, netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def views(path):
    circuit = design.expand(design.load(path))
    return netlist.spice(circuit), layout.script(circuit)


def instances(text, model):
    return [line for line in text.splitlines() if line.startswith("X") and f" {model} " in line]


def gates(script, device_type):
    return script.count(f"paint {device_type}\n")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_netlist_ports_banner_and_no_multiplier():
    text, _ = views(CASES / "vref_base.toml")
    assert "generated" in text.splitlines()[1]
    assert ".subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5" in text
    assert not re.search(r"\bm\s*=", text)
    for line in text.splitlines():
        if line.startswith("X") and "fet" in line:
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")), line


def test_netlist_unit_counts():
    text, _ = views(CASES / "vref_base.toml")
    load = [line for line in instances(text, "sky130_fd_pr__nfet_01v8_lvt") if line.startswith("XMV")]
    assert len(load) == 50 + 63
    assert len([line for line in text.splitlines() if line.startswith("XM2_")]) == 16
    assert len([line for line in text.splitlines() if line.startswith("XM4")]) == 22
    assert len(instances(text, "sky130_fd_pr__cap_mim_m3_1")) == 4


def test_drawn_junctions_by_hand():
    # first unit of M3A: contacted end tap on one side, half an uncontacted gap on the other
    text, _ = views(CASES / "vref_base.toml")
    line = next(line for line in text.splitlines() if line.startswith("XM3A_1 "))
    fields = dict(field.split("=") for field in line.split()[6:])
    w, tap, gap = 2.0, 0.45, 0.30
    assert float(fields["ad"]) == pytest.approx(w * tap)
    assert float(fields["pd"]) == pytest.approx(2 * tap + w)
    assert float(fields["as"]) == pytest.approx(w * gap / 2)
    assert float(fields["ps"]) == pytest.approx(gap)


def test_trim_sense_switch_across_its_segment():
    # a low TRIM bit drives its switch gate high through the inverter and shorts the segment
    text, _ = views(CASES / "vref_base.toml")
    lines = text.splitlines()
    assert any(line.startswith("XSW5_1 T5 SWG5 T4 VSS ") for line in lines)
    assert any(line.startswith("XSW0_1 T0 SWG0 VSS VSS ") for line in lines)
    assert any(line.startswith("XINVP5_1 SWG5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 ") for line in lines)
    assert any(line.startswith("XINVN5_1 SWG5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 ") for line in lines)


# ------------------------------------------------------------------------------
# Changed unit counts reach both views
# ------------------------------------------------------------------------------

def test_fewer_units_show_in_netlist_and_layout():
    base_text, base_script = views(CASES / "vref_base.toml")
    fewer_text, fewer_script = views(CASES / "vref_fewer_units.toml")
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    assert len(instances(base_text, lvt)) - len(instances(fewer_text, lvt)) == 10 + 2
    assert gates(base_script, "nfetlvt") - gates(fewer_script, "nfetlvt") == 10 + 2


def test_layout_gates_are_netlist_devices_plus_dummies():
    circuit = design.expand(design.load(CASES / "vref_base.toml"))
    text, script = netlist.spice(circuit), layout.script(circuit)
    width = layout.dummy_width(circuit)
    rows = (layout.plan_rows(circuit, layout.NMOS_ROWS, "n", width)
            + layout.plan_rows(circuit, layout.PMOS_ROWS, "p", width))
    for model, (device_type, _) in layout.TYPES.items():
        dummies = sum(1 for row in rows for strip in row.strips if strip.name == "DUMMY" and strip.model == model)
        assert gates(script, device_type) == len(instances(text, model)) + dummies, model


# ------------------------------------------------------------------------------
# Layout script
# ------------------------------------------------------------------------------

def test_layout_labels_every_port_and_writes_gds():
    _, script = views(CASES / "vref_base.toml")
    assert "generated" in script.splitlines()[1]
    for port in design.PORTS:
        assert f"label {port} c metal1" in script
    assert "gds write build/gds/vref.gds" in script
    assert script.count("magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1") == 4


def test_floor_plan_places_every_strip_once():
    for path in (CASES / "vref_base.toml", ROOT / "designs" / "vref.toml"):
        circuit = design.expand(design.load(path))
        width = layout.dummy_width(circuit)
        rows = (layout.plan_rows(circuit, layout.NMOS_ROWS, "n", width)
                + layout.plan_rows(circuit, layout.PMOS_ROWS, "p", width))
        placed = [strip.name for row in rows for strip in row.strips if strip.name != "DUMMY"]
        assert sorted(placed) == sorted(strip.name for strip in circuit.strips), path
        assert sum(all(strip.name == "DUMMY" for strip in row.strips) for row in rows) == 4, path


def test_strip_left_out_of_floor_plan_stops_layout():
    circuit = design.expand(design.load(CASES / "vref_base.toml"))
    circuit.strips.append(design.Strip("MQ1", "sky130_fd_pr__pfet_01v8", 1.0, 1.0, "GP", ["VDD", "GP"], [1], "VDD"))
    with pytest.raises(layout.LayoutError, match="MQ1"):
        layout.script(circuit)


def test_mirror_branches_share_one_centroid():
    # two stacks to a row, MP1 in the outer rows and the output stacks in the middle
    circuit = design.expand(design.load(CASES / "vref_base.toml"))
    rows = layout.mirror_rows(circuit)
    assert [len(row) for row in rows] == [2] * 5
    assert rows[0][0].startswith("MP1_") and rows[-1][-1].startswith("MP1_")
    assert all(name.startswith("MPO_") for name in rows[2])
    for branch in layout.BRANCHES:
        places = [(index, slot) for index, row in enumerate(rows) for slot, name in enumerate(row)
                  if name.startswith(f"{branch}_")]
        assert sum(index for index, _ in places) / len(places) == pytest.approx(2.0), branch
        assert sum(slot for _, slot in places) / len(places) == pytest.approx(0.5), branch


def test_pmos_rows_are_no_wider_than_nmos_rows():
    circuit = design.expand(design.load(CASES / "vref_base.toml"))
    width = layout.dummy_width(circuit)
    nrows = layout.plan_rows(circuit, layout.NMOS_ROWS, "n", width)
    prows = layout.plan_rows(circuit, layout.PMOS_ROWS, "p", width)
    assert max(map(layout.row_width, prows)) <= max(map(layout.row_width, nrows))


def test_row_end_dummies_are_short_only_in_pmos_array():
    circuit = design.expand(design.load(CASES / "vref_base.toml"))
    width = layout.dummy_width(circuit)
    for polarity, plan in (("n", layout.NMOS_ROWS), ("p", layout.PMOS_ROWS)):
        for row in layout.plan_rows(circuit, plan, polarity, width):
            if row.strips[1].name == "DUMMY":
                continue
            for end, inner in ((row.strips[0], row.strips[1]), (row.strips[-1], row.strips[-2])):
                assert end.name == "DUMMY" and end.model == inner.model and end.w == inner.w
                assert end.l == (inner.l if polarity == "n" else min(inner.l, layout.PMOS_END_L))


def test_lvt_copy_and_hvt_pull_up_keep_to_their_own_rows():
    circuit = design.expand(design.load(CASES / "vref_base.toml"))
    rows = layout.group(circuit, "pullup")
    kinds = [{name.rstrip("0123456789") for name in row} for row in rows]
    assert {"SUQ"} in kinds and {"SUPU"} in kinds
    assert all(len(kind) == 1 for kind in kinds)


def test_inner_nodes_are_labelled_with_their_netlist_names():
    circuit = design.expand(design.load(CASES / "vref_base.toml"))
    script = layout.script(circuit)
    inner = {net for device in circuit.devices for net in (device.drain, device.source) if re.search(r"_N\d+$", net)}
    assert "MPO_4_N3" in inner
    for net in inner:
        assert re.search(rf"^label {net} c [np]diff$", script, re.M), net
    assert script.count("port make") == len(design.PORTS)


def test_committed_views_are_current():
    text, script = views(ROOT / "designs" / "vref.toml")
    assert (ROOT / "netlist" / "vref.spice").read_text() == text
    assert (ROOT / "layout" / "vref.tcl").read_text() == script


# ------------------------------------------------------------------------------
# Bad design files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("vref_missing.toml", "design file not found"),
    ("vref_garbled.toml", "not valid TOML"),
    ("vref_no_load.toml", "table [load] is missing"),
    ("vref_wrong_arrangement.toml", "m3 must be {series = N}"),
    ("vref_five_segments.toml", "segments must be [32, 16, 8, 4, 2, 1]"),
    ("vref_short_unit.toml", "leaves the 8 to 20 um model bin"),
])
@pytest.mark.parametrize("step", ["netlist", "layout"])
def test_bad_design_stops_with_message(case, message, step, tmp_path, capsys):
    output = tmp_path / "out"
    status = cli.main([step, "--design", str(CASES / case), "--output", str(output)])
    assert status == 2
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_split_chain_keeps_every_unit():
    islands = design.split_chain("C", ["A", "B", "C", "D"], [40, 5, 17], 17)
    assert sum(sum(run) for _, run in islands) == 62
    assert all(sum(run) <= 17 for _, run in islands)
    assert islands[0][0][0] == "A" and islands[-1][0][-1] == "D"
    for (first, _), (second, _) in zip(islands, islands[1:]):
        assert first[-1] == second[0]
