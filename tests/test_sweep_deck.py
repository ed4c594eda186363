import importlib.util
import re

from conftest import ROOT

spec = importlib.util.spec_from_file_location("sweep_bench", ROOT / "benches" / "sweep.py")
sweep_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_bench)

CARD = {"k0": "1e9", "k15": "2e9", "k31": "3e9", "d0": "2.4", "d15": "2.3", "d31": "2.2",
        "dfine0": "2.35", "dfine15": "2.25", "latch_width": "0.4"}


def deck(codes, vdd=1.8):
    return sweep_bench.sweep_deck(CARD, vdd, "/model.osdi", codes, "/run/sweep.done")


def test_every_code_is_run_and_echoed_once():
    codes = [(coarse, fine) for coarse in (0, 7, 31) for fine in (0, 15)]
    text = deck(codes)
    assert text.count("\ntran ") == len(codes)
    echoed = re.findall(r"^echo (f_c\d+_f\d+) = ", text, re.MULTILINE)
    assert echoed == [f"f_c{c}_f{f}" for c, f in codes]


def test_trim_pins_follow_the_code_bits():
    text = deck([(5, 9)], vdd=1.62)
    levels = dict(re.findall(r"^alter v(\w+) dc=(\S+)$", text, re.MULTILINE))
    assert levels == {"c0": "1.62", "c1": "0.0", "c2": "1.62", "c3": "0.0", "c4": "0.0",
                      "f0": "1.62", "f1": "0.0", "f2": "0.0", "f3": "1.62"}


def test_the_marker_comes_after_the_last_run():
    text = deck([(0, 8), (31, 8)])
    assert text.index("shell touch /run/sweep.done") > text.rindex("echo f_c31_f8")
    assert "pre_osdi /model.osdi" in text
    assert "k31=3e9" in text
