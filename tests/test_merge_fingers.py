import pytest

from tools.merge_fingers import MergeError, merge

# three fingers of one PMOS, the middle one drawn with drain and source
# exchanged, a lone NMOS, a shorted dummy and a capacitor
EXTRACTED = """* extracted
.subckt cell vdd vss a y
X0 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=8 w=2 l=0.15
X1 vdd a y vdd sky130_fd_pr__pfet_01v8 ad=2 pd=8 as=1 ps=4 w=2 l=0.15
X2 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0 ps=0 w=0.42 l=0.15
X5 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
C0 y vss 1.5f
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_become_one_instance():
    text, fingers, count = merge(EXTRACTED)
    assert (fingers, count) == (6, 4)
    found = devices(text)
    assert sorted(found) == ["X0", "X3", "X4", "X5"]
    pmos = params(found["X0"])
    assert pmos["mult"] == pmos["m"] == "3"
    assert pmos["w"] == "2" and pmos["l"] == "0.15"


def test_junction_totals_are_kept():
    text, _, _ = merge(EXTRACTED)
    fields = devices(text)["X0"]
    pmos = params(fields)
    drain, source = fields[1], fields[3]
    # y side: 1 + 1 + 1 um2 over three fingers; vdd side: 2 + 2 + 1
    area = {drain: float(pmos["ad"]) * 3, source: float(pmos["as"]) * 3}
    assert area["y"] == pytest.approx(3.0)
    assert area["vdd"] == pytest.approx(5.0)


def test_other_lengths_and_lines_stay():
    text, _, _ = merge(EXTRACTED)
    assert "C0 y vss 1.5f" in text
    assert "mult" not in " ".join(devices(text)["X5"])
    assert "mult" not in " ".join(devices(text)["X3"])


def test_a_multiplied_device_is_refused():
    with pytest.raises(MergeError, match="already has mult"):
        merge(EXTRACTED.replace("w=1 l=0.15", "w=1 l=0.15 mult=2"))


def test_a_device_without_junctions_is_refused():
    with pytest.raises(MergeError, match="has no ad"):
        merge(EXTRACTED.replace("X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.5", "X3 y a vss vss sky130_fd_pr__nfet_01v8"))


def test_no_transistor_is_refused():
    with pytest.raises(MergeError, match="no transistor"):
        merge(".subckt c a b\nC0 a b 1f\n.ends\n")
