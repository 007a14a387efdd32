"""Finger merge of extracted netlists: parallel fingers become one device of nf fingers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

NETLIST = """\
* block, extracted by Magic
.subckt block a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.25
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.29 w=4 l=0.25
X2 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X3 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.25
X5 a vss sky130_fd_pr__cap_mim_m3_1 l=28 w=25
Cw0 a b 1.5e-15
.ends block
"""


SCHEMATIC = """\
.subckt block a b g vdd vss
XMa vss g a vss sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad='0.29'
+ mult=2 m=2
XMb b g vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
XMc b g vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "fet_" in line]


def test_parallel_fingers_of_either_orientation_become_one_device():
    merged = devices(merge_fingers.merge(NETLIST))
    nfet = [words for words in merged if words[5] == "sky130_fd_pr__nfet_01v8"]
    assert len(nfet) == 1
    words = nfet[0]
    values = dict(word.split("=") for word in words[6:])
    assert words[1:5] == ["a", "g", "vss", "vss"]
    assert float(values["w"]) == pytest.approx(4)
    assert (values["nf"], values["mult"], values["m"]) == ("1", "2", "2")

    # X1 has its drain on vss, so its areas swap before they are averaged
    assert float(values["ad"]) == pytest.approx((0.58 + 0.58) / 2)
    assert float(values["as"]) == pytest.approx((1.16 + 0.29) / 2)
    assert float(values["nrd"]) == float(values["nrs"]) == pytest.approx(0.29 / 4)
    assert float(values["ps"]) == pytest.approx((8.58 + 2.29) / 2)


def test_other_lengths_stay_apart_and_shorted_dummies_go():
    merged = devices(merge_fingers.merge(NETLIST))
    lengths = sorted(dict(word.split("=") for word in words[6:])["l"]
                     for words in merged if words[5] == "sky130_fd_pr__pfet_01v8")
    assert lengths == ["0.35", "0.5"]
    assert len(merged) == 3


def test_capacitors_and_other_devices_are_kept():
    text = merge_fingers.merge(NETLIST)
    assert "X5 a vss sky130_fd_pr__cap_mim_m3_1 l=28 w=25" in text
    assert "Cw0 a b 1.5e-15" in text
    assert text.index("Xf0") < text.index(".ends block")


def test_merged_devices_take_the_schematic_names_and_units():
    schematic = merge_fingers.schematic_devices(SCHEMATIC)
    merged = {words[0]: words for words in devices(merge_fingers.merge(NETLIST, schematic))}

    # XMb and XMc share their nets, so neither name can be told apart
    assert not {"XMb", "XMc"} & merged.keys()
    assert sorted(name for name in merged if name.startswith("Xf")) == ["Xf1", "Xf2"]

    # XMa is two units of one 4 um finger, each with half the diffusion
    words = merged["XMa"]
    values = dict(word.split("=") for word in words[6:])
    assert words[1:4] == ["a", "g", "vss"]
    assert (float(values["w"]), values["nf"], values["mult"], values["m"]) == (4.0, "1", "2", "2")
    assert float(values["as"]) == pytest.approx((1.16 + 0.29) / 2)


def test_schematic_of_other_fingers_leaves_the_group_unnamed():
    schematic = merge_fingers.schematic_devices(SCHEMATIC.replace("W=4 nf=1", "W=8 nf=1"))
    merged = {words[0] for words in devices(merge_fingers.merge(NETLIST, schematic))}
    assert "XMa" not in merged


def test_schematic_transistor_without_length_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.schematic_devices(SCHEMATIC.replace("L=0.25 ", ""))


def test_transistor_without_width_fails():
    garbled = NETLIST.replace(" w=4 l=0.5", " l=0.5")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(garbled)


def test_transistor_with_a_parameter_the_merge_would_lose_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace(" w=4 l=0.5", " w=4 l=0.5 m=2"))


def test_missing_file_fails(tmp_path):
    schematic = tmp_path / "block.spice"
    schematic.write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(schematic), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
