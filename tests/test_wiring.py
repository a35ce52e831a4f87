import re
from pathlib import Path

import klayout.db as db
import pytest

from virtloop import tech, wiring

ROOT = Path(__file__).resolve().parent.parent
LOOP = ROOT / "build" / "gds" / "hbt_loop.gds"
CELL = ROOT / "build" / "gds" / "muldiv.gds"
MAGIC = ROOT / "build" / "extracted" / "muldiv.spice"
WIRED = ROOT / "build" / "extracted" / "muldiv_wired.spice"


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make build first")
    return path


def edited(tmp_path, change):
    """A flattened copy of hbt_loop.gds with one change made to its shapes."""
    layout = db.Layout()
    layout.read(str(built(LOOP)))
    top = layout.top_cell()
    change(layout, top)
    path = tmp_path / "hbt_loop.gds"
    layout.write(str(path))
    return path


def shapes(layout, top, name):
    return top.shapes(layout.layer(*tech.layer(name)))


def test_the_base_path_of_one_unit_against_a_hand_count():
    result = wiring.count(built(LOOP))

    # Q1_1_1's base, from its label at x = 9450 nm on the PCell's Metal1 bar to the pin B1 at
    # the top of its trunk, read off the GDS shape by shape, in ohm
    hand = (
        450 / 240 * 0.110       # Metal1 bar, 240 nm tall, to the stack at x = 9900
        + 9                     # Via1, one cut
        + 9                     # Via2, one cut
        + 900 / 200 * 0.088     # Metal3 tap from y = 8775 down to the channel track at 7875
        + 9                     # Via2 onto the Metal2 track
        + 47700 / 200 * 0.088   # Metal2 track from x = 9900 to the trunk at 57600
        + 9                     # Via2 onto the trunk
        + 56050 / 200 * 0.088   # Metal3 trunk from y = 7875 to the pin at 63925
    )
    assert hand == pytest.approx(82.25, abs=0.01)
    assert result.ohms[("Q1_1_1", "B")] == pytest.approx(hand, rel=0.05)


def test_one_more_via2_cut_reads_lower(tmp_path):
    before = wiring.count(built(LOOP)).ohms[("Q1_1_1", "B")]

    def second_cut(layout, top):
        # beside the channel via of Q1_1_1's base, on the Metal2 track, under a Metal3 patch
        shapes(layout, top, "Via2").insert(db.Box(10215, 7780, 10405, 7970))
        shapes(layout, top, "Metal3").insert(db.Box(9800, 7730, 10455, 8020))

    after = wiring.count(edited(tmp_path, second_cut)).ohms[("Q1_1_1", "B")]
    assert after < before - 3


def test_a_cut_emitter_wire_names_its_unit(tmp_path):
    def cut(layout, top):
        # every Via2 cut over Q1_1_1's emitter, whose Metal2 pad spans 8525 to 10375 by 9115 to 10670:
        # the stack of the tap and the five cuts beside it
        pad = db.Box(8525, 9115, 10375, 10670)
        stacks = [i for i in top.each_inst() if i.cell.name == "via23" and pad.contains(i.trans.disp.to_p())]
        via = layout.layer(*tech.layer("Via2"))
        beside = [s for s in top.shapes(via).each() if pad.contains(s.bbox().center())]
        assert (len(stacks), len(beside)) == (1, 5)
        for inst in stacks:
            inst.delete()
        for shape in beside:
            top.shapes(via).erase(shape)

    with pytest.raises(wiring.WiringError, match=r"Q1_1_1 reaches no pin from its E terminal"):
        wiring.count(edited(tmp_path, cut))


def test_a_via_cut_without_metal_above_fails(tmp_path):
    def stray(layout, top):
        shapes(layout, top, "Via3").insert(db.Box(9805, 7780, 9995, 7970))

    with pytest.raises(wiring.WiringError, match=r"Via3 cut at \(9900, 7875\) nm has no Metal4"):
        wiring.count(edited(tmp_path, stray))


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="absent.gds: no such layout"):
        wiring.count(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x07" + bytes(range(256)))
    with pytest.raises(wiring.WiringError, match="can't be read"):
        wiring.count(garbled)


def test_the_kit_resistances_and_a_file_without_them(tmp_path):
    sheet, cut = wiring.kit_resistance()
    assert sheet["Metal1"] == pytest.approx(0.110)
    assert sheet["Metal3"] == pytest.approx(0.088)
    assert cut["Via2"] == pytest.approx(9)

    with pytest.raises(wiring.WiringError, match="interconnect file is missing"):
        wiring.kit_resistance(tmp_path / "absent.itf")
    partial = tmp_path / "partial.itf"
    partial.write_text("CONDUCTOR Metal1 {THICKNESS=0.42 RPSQ=0.110 }\nVIA Via1 { FROM=Metal1 TO=Metal2 RPV=9 }\n")
    with pytest.raises(wiring.WiringError, match="no resistance for Metal2"):
        wiring.kit_resistance(partial)


def unit(name, device):
    found = wiring.Unit(int(name.split("_")[1]), int(name.split("_")[2]), {})
    found.device = device
    return found


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_the_least_and_greatest_unit_in_both_orders(first, second):
    units = [unit("Q1_1_1", 0), unit("Q1_1_4", 0)]
    ohms = {("Q1_1_1", "E"): first, ("Q1_1_4", "E"): second, ("Q1_1_1", "B"): 1.0, ("Q1_1_4", "B"): 1.0}
    spread = wiring.Count(None, units, {}, ohms).worst()
    low, high = spread[(0, "E")]
    assert low[1] == 3.0 and high[1] == 5.0
    assert low[0] == ("Q1_1_1" if first < second else "Q1_1_4")


def loop_lines(text):
    lines = [line.split() for line in text.splitlines() if re.match(r"^X\S* .* npn13g2\b", line, re.I)]
    return [words for words in lines if words[3] != "VSS" and words[1].lower() != "rpb"]


def test_the_wired_netlist_keeps_64_units_each_with_its_own_emitter_resistor():
    text = built(WIRED).read_text()
    units = loop_lines(text)
    assert len(units) == 64
    emitters = [words[3] for words in units]
    assert len(set(emitters)) == 64
    resistors = [line.split() for line in text.splitlines() if line.startswith("Rwire")]
    touching = {node for words in resistors for node in words[1:3]}
    assert set(emitters) <= touching
    assert all(float(words[3]) > 0 for words in resistors)


def test_a_netlist_short_of_one_unit_fails():
    result = wiring.count(built(CELL), built(LOOP))
    nodes = wiring.loop_nodes(ROOT / "netlist", "muldiv", "hbt_loop")
    text = built(MAGIC).read_text()
    first = next(line for line in text.splitlines() if re.match(r"^X\S* \S+ a e ", line))
    with pytest.raises(wiring.WiringError, match=r"15 npn13G2 on c1n a e for Q1, the layout 16"):
        wiring.annotate(text.replace(first + "\n", "", 1), result, nodes, "muldiv")
    with pytest.raises(wiring.WiringError, match="can't be read"):
        wiring.annotate(text.replace(first, f"{first.split()[0]} c1n a npn13g2 nx=1", 1), result, nodes, "muldiv")
    with pytest.raises(wiring.WiringError, match="no whole subcircuit"):
        wiring.annotate(text.split(".ends")[0], result, nodes, "muldiv")
