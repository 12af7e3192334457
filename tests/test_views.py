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
    assert float(fields["pd"]) == pytest.approx(2 * (tap + w))
    assert float(fields["as"]) == pytest.approx(w * gap / 2)
    assert float(fields["ps"]) == pytest.approx(gap + w)


def test_junctions_as_magic_extracts_them():
    # Magic's extraction of the layout of commit 4ea4e56 gave the 4.5/8.5 um
    # load units these junctions: a contacted end tap, and a gap between two
    # gates shared evenly. Both perimeters hold the gate edges.
    text = (ROOT / "netlist" / "vref.spice").read_text()
    extracted = {"XMV1_1": {"ad": 2.025, "pd": 9.9, "as": 0.675, "ps": 4.8},
                 "XMV1_2": {"ad": 0.675, "pd": 4.8, "as": 0.675, "ps": 4.8}}
    for name, junctions in extracted.items():
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        fields = dict(field.split("=") for field in line.split()[6:])
        assert {key: float(fields[key]) for key in junctions} == pytest.approx(junctions), name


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

def drawn(circuit, prefix):
    return [name for name in layout.positions(circuit) if name.startswith(prefix)]


def test_fewer_units_show_in_netlist_and_layout():
    base_text, _ = views(CASES / "vref_base.toml")
    fewer_text, _ = views(CASES / "vref_fewer_units.toml")
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    assert len(instances(base_text, lvt)) - len(instances(fewer_text, lvt)) == 10 + 2
    base = design.expand(design.load(CASES / "vref_base.toml"))
    fewer = design.expand(design.load(CASES / "vref_fewer_units.toml"))
    assert len(drawn(base, "MV")) - len(drawn(fewer, "MV")) == 10
    assert len(drawn(base, "M2_")) - len(drawn(fewer, "M2_")) == 2


def test_layout_gates_are_netlist_devices_plus_dummies():
    circuit = design.expand(design.load(CASES / "vref_base.toml"))
    text, script = netlist.spice(circuit), layout.script(circuit)
    rows = layout.draw(circuit).rows
    for model, (device_type, _) in layout.TYPES.items():
        dummies = sum(1 for row in rows for item in row.items
                      if item.strip.name == "DUMMY" and item.strip.model == model)
        assert gates(script, device_type) == len(instances(text, model)) + dummies, model
    names = {line.split()[0][1:] for line in text.splitlines() if line.startswith("X") and "fet" in line}
    assert set(layout.positions(circuit)) == names


# ------------------------------------------------------------------------------
# Layout script
# ------------------------------------------------------------------------------

def test_layout_labels_every_port_and_writes_gds():
    _, script = views(CASES / "vref_base.toml")
    assert "generated" in script.splitlines()[1]
    for port in design.PORTS:
        assert re.search(rf"^label {port} c metal[12]$", script, re.M), port
    assert "gds write build/gds/vref.gds" in script
    assert script.count("magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1") == 4


def label_boxes(script):
    """Box of every port label, in um."""
    lines = script.splitlines()
    boxes = {}
    for index, line in enumerate(lines):
        match = re.match(r"label (\S+) c metal[12]$", line)
        if match:
            boxes[match.group(1)] = [float(value[:-2]) for value in lines[index - 1].split()[1:]]
    return boxes


def test_ports_sit_on_the_cell_edge_in_routing_order():
    circuit = design.expand(design.load(ROOT / "designs" / "vref.toml"))
    x1, y1, x2, y2 = (value / 1000 for value in layout.draw(circuit).extent)
    boxes = label_boxes(layout.script(circuit))
    assert sorted(boxes) == sorted(design.PORTS)
    for port in layout.SUPPLY_PORTS:
        assert boxes[port][3] == pytest.approx(y2), port
    for port in layout.SIGNAL_PORTS:
        assert boxes[port][0] == pytest.approx(x1), port
    heights = [boxes[port][1] for port in layout.SIGNAL_PORTS]
    assert heights == sorted(heights, reverse=True)
    assert boxes["VDD"][0] < boxes["VSS"][0]


def test_floor_plan_places_every_strip_once():
    for path in (CASES / "vref_base.toml", ROOT / "designs" / "vref.toml"):
        circuit = design.expand(design.load(path))
        rows = layout.draw(circuit).rows
        placed = [item.strip.name for row in rows for item in row.items if item.strip.name != "DUMMY"]
        assert sorted(placed) == sorted(strip.name for strip in circuit.strips), path
        assert [row.name for row in rows].count("dummy bottom") == 2, path
        assert [row.name for row in rows].count("dummy top") == 2, path


def test_strip_left_out_of_floor_plan_stops_layout():
    circuit = design.expand(design.load(CASES / "vref_base.toml"))
    circuit.strips.append(design.Strip("MQ1", "sky130_fd_pr__pfet_01v8", 1.0, 1.0, "GP", ["VDD", "GP"], [1], "VDD"))
    with pytest.raises(layout.LayoutError, match="MQ1"):
        layout.script(circuit)


def centroid(places, names):
    xs, ys = zip(*(places[name] for name in names))
    return sum(xs) / len(xs), sum(ys) / len(ys)


def test_core_devices_share_one_centroid():
    circuit = design.expand(design.load(ROOT / "designs" / "vref.toml"))
    places = layout.positions(circuit)
    m2 = centroid(places, drawn(circuit, "M2_"))
    assert centroid(places, drawn(circuit, "M1_")) == pytest.approx(m2, abs=0.01)
    m4 = centroid(places, drawn(circuit, "M4"))
    assert centroid(places, drawn(circuit, "M3")) == pytest.approx(m4, abs=0.01)
    assert m2 == pytest.approx(m4, abs=0.01)


def test_mirror_branches_share_one_centroid():
    circuit = design.expand(design.load(ROOT / "designs" / "vref.toml"))
    places = layout.positions(circuit)
    middle = centroid(places, [name for name in places if name.startswith("MP")])
    for branch in ("MP1_", "MP2_", "MP3_", "MPO_"):
        assert centroid(places, drawn(circuit, branch)) == pytest.approx(middle, abs=0.01), branch


def test_segment_halves_sit_about_the_middle_of_the_array():
    # a linear gradient then moves each segment as much as the whole chain
    circuit = design.expand(design.load(ROOT / "designs" / "vref.toml"))
    places = layout.positions(circuit)
    core = centroid(places, drawn(circuit, "M2_"))
    pieces = design.load_pieces(circuit.design)
    for bit in range(1, design.BITS):
        names = [name for piece in pieces if piece.bit == bit for name in drawn(circuit, f"{piece.name}_")]
        assert len(names) == 2 ** bit
        assert centroid(places, names) == pytest.approx(core, abs=0.01), bit
    chain = centroid(places, drawn(circuit, "MV"))
    assert chain == pytest.approx(core, abs=1.0)


def test_load_pieces_keep_every_unit_in_chain_order():
    pieces = design.load_pieces(design.load(ROOT / "designs" / "vref.toml"))
    assert pieces[0].nodes[0] == "VREF" and pieces[-1].nodes[-1] == "VSS"
    for first, second in zip(pieces, pieces[1:]):
        assert first.nodes[-1] == second.nodes[0]
    assert sum(piece.count for piece in pieces if piece.part in ("low", "high")) == 98
    assert [piece.count for piece in pieces if piece.part == "low"] == [17, 16, 16]
    assert [piece.count for piece in pieces if piece.part == "high"] == [16, 16, 17]
    assert max(piece.count for piece in pieces) <= design.ROW_UNITS


@pytest.mark.parametrize("units, rows", [(64, [16, 16, 16, 16]), (65, [17, 16, 16, 16]), (17, [17]),
                                         (18, [9, 9]), (1, [1])])
def test_row_runs_are_even_and_no_longer_than_a_row(units, rows):
    assert design.row_runs(units, design.ROW_UNITS) == rows


def test_rows_end_in_dummies_and_dummy_rows_span_the_array():
    circuit = design.expand(design.load(ROOT / "designs" / "vref.toml"))
    nrows, prows, width = layout.plan(circuit)
    for polarity, rows in (("n", nrows), ("p", prows)):
        for row in rows:
            first, last = row.items[0], row.items[-1]
            if row.name.startswith("dummy"):
                step = layout.island_length(first.strip) + layout.nm(layout.ISLAND_GAP)
                assert first.x < step and width - (last.x + layout.island_length(last.strip)) < step
                continue
            for end, inner in ((first, row.items[1]), (last, row.items[-2])):
                assert end.strip.name == "DUMMY" and end.strip.model == inner.strip.model, row.name
                if polarity == "p":
                    assert end.strip.l == min(inner.strip.l, layout.PMOS_END_L)
    assert max(row.items[-1].x + layout.island_length(row.items[-1].strip) for row in prows) <= width


def test_rings_are_contacted_along_their_length():
    circuit = design.expand(design.load(ROOT / "designs" / "vref.toml"))
    script = layout.script(circuit)
    contacts = len(re.findall(r"^paint mcon$", script, re.M))
    drawing = layout.draw(circuit)
    x1, y1, x2, y2 = drawing.extent
    perimeter = 2 * ((x2 - x1) + (y2 - y1)) / 1000
    assert contacts > 2 * perimeter / layout.RING_CONTACT * 0.8


def test_capacitor_tiles_fill_the_cell_before_they_grow_it():
    design_file = design.load(ROOT / "designs" / "vref.toml")
    areas = {}
    for count in (4, 24, 36, 60):
        design_file["capacitor"]["tiles"] = count
        circuit = design.expand(design_file)
        areas[count] = layout.area(circuit)
        _, _, right, _ = layout.draw(circuit).extent
        places = layout.tile_grid(count, right)
        assert len(set(places)) == count
        assert [row for _, row in places] == sorted(row for _, row in places)
    assert areas[4] == areas[24] == areas[36]
    assert areas[60] > areas[36]


def test_area_of_the_floor_plan_meets_its_goal():
    # the devices of the design before the noise study: 4 um units, four tiles
    circuit = design.expand(design.load(CASES / "vref_w4.toml"))
    assert layout.area(circuit) <= 40000


def test_lvt_copy_and_hvt_pull_up_keep_to_their_own_rows():
    circuit = design.expand(design.load(CASES / "vref_base.toml"))
    rows = [[item.strip.name for item in row.items] for row in layout.draw(circuit).rows]
    assert not any(any(name.startswith("SUQ") for name in row) and any(name.startswith("SUPU") for name in row)
                   for row in rows)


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
