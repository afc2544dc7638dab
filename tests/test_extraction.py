"""Finger merge tests"""
import os
from pathlib import Path

import pytest

from whippet_rx import MeasurementError
from whippet_rx.extraction import main, merge, number

CASES = Path(__file__).parent / "cases"
SCHEMATIC = (CASES / "merge_schematic.sp").read_text()
EXTRACTED = (CASES / "merge_extracted.spice").read_text()


def devices(lines):
    """Merged MOS lines by name, as (terminals, parameters)."""
    found = {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_lv"):
            params = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = (words[1:5], params)
    return found


def merged(extracted=EXTRACTED, schematic=SCHEMATIC):
    lines, fingers, count = merge(extracted, [schematic], "top")
    print(f"merged {fingers} fingers into {count} devices")
    return lines, devices(lines)


def test_fingers_of_one_instance_merge_with_their_junctions():
    _, found = merged()
    terminals, params = found["Xxcell_xma"]
    assert terminals == ["out", "in", "xcell_tail", "vss"]
    assert number(params["w"]) == pytest.approx(2e-6)
    assert params["m"] == "2"
    # The second finger has drain and source the other way round, and each copy takes the mean
    assert number(params["ad"]) == pytest.approx(0.34e-12)
    assert number(params["as"]) == pytest.approx(0.38e-12)
    assert number(params["pd"]) == pytest.approx(2.18e-6)
    assert number(params["ps"]) == pytest.approx(2.76e-6)


def test_parallel_instances_stay_apart():
    _, found = merged()
    for name in ("Xxcell_xmb1", "Xxcell_xmb2"):
        assert number(found[name][1]["w"]) == pytest.approx(1e-6)
        assert found[name][1]["m"] == "1"


def test_fingers_differing_in_a_net_length_or_model_stay_apart():
    _, found = merged()
    assert len(found) == 5
    # Same nets as xmb but a shorter channel, and same nets as xma but another gate
    assert number(found["Xxcell_xmc"][1]["w"]) == pytest.approx(1e-6)
    assert found["Xxcell_xmc"][1]["m"] == "3"
    assert found["Xxcell_xmc"][1]["l"] == "0.13u"
    assert found["Xxcell_xmd"][0] == ["out", "in", "vdd", "vdd"]


def test_every_capacitor_and_other_line_is_kept():
    lines, _ = merged()
    for line in ("X8 out vss cap_cmim l=5u w=5u", "Cw0 out in 1.5e-15", "Cw1 xcell_tail vss 2.25e-15"):
        assert line in lines
    assert lines[0].lower().startswith(".subckt top")
    assert lines[-1].lower() == ".ends top"


def test_a_finger_of_no_instance_stops_the_merge():
    stray = EXTRACTED.replace("X7 out in vdd vdd sg13_lv_pmos", "X7 out bias vdd vdd sg13_lv_pmos")
    with pytest.raises(MeasurementError, match="matches no schematic instance"):
        merged(stray)


def test_a_missing_finger_stops_the_merge():
    short = EXTRACTED.replace("X6 xcell_tail bias out vss sg13_lv_nmos", "* X6 dropped")
    with pytest.raises(MeasurementError, match="xmc"):
        merged(short)


@pytest.mark.parametrize("garble", [
    ("X0 out in xcell_tail vss sg13_lv_nmos", "X0 out in vss sg13_lv_nmos"),
    ("w=2u l=0.13u pre_layout=0\nX1", "w=abc l=0.13u pre_layout=0\nX1"),
    (".ends top", ""),
])
def test_a_line_it_cannot_parse_stops_it(garble):
    with pytest.raises(MeasurementError):
        merged(EXTRACTED.replace(*garble, 1))


def write_case(folder, extracted=EXTRACTED):
    paths = {name: folder / name for name in ("extracted.spice", "drawing.gds", "schematic.sp")}
    paths["drawing.gds"].write_bytes(b"drawing")
    paths["schematic.sp"].write_text(SCHEMATIC)
    paths["extracted.spice"].write_text(extracted)
    return paths


def command(paths, out):
    return [str(paths["extracted.spice"]), "--drawing", str(paths["drawing.gds"]), "--schematic",
            str(paths["schematic.sp"]), "--top", "top", "--out", str(out)]


def test_command_writes_the_merged_netlist(tmp_path):
    paths = write_case(tmp_path)
    os.utime(paths["drawing.gds"], (1000, 1000))
    assert main(command(paths, tmp_path / "merged.spice")) == 0
    text = (tmp_path / "merged.spice").read_text()
    assert "extracted by Magic" in text.splitlines()[0]
    assert "8 fingers into 5 devices" in text.splitlines()[0]


def test_an_extraction_older_than_the_drawing_is_refused(tmp_path, capsys):
    paths = write_case(tmp_path)
    os.utime(paths["extracted.spice"], (1000, 1000))
    assert main(command(paths, tmp_path / "merged.spice")) == 1
    assert "older than" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()


def test_a_garbled_extraction_fails_the_command(tmp_path, capsys):
    paths = write_case(tmp_path, EXTRACTED.replace("w=2u l=0.13u", "w=2u l=", 1))
    os.utime(paths["drawing.gds"], (1000, 1000))
    assert main(command(paths, tmp_path / "merged.spice")) == 1
    assert "error: extraction" in capsys.readouterr().err
