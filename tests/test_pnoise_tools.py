import math

import numpy as np
import pytest

import make_cases
from aucro import MeasurementError
from aucro.noise import (channel_devices, contributor_label, contributors, history_step, injected_charge,
                         mean_phase_shift, modulation_depth, noise_sources, read_noise_raw)

PERIOD = 1 / make_cases.FREQUENCY
THRESHOLD = make_cases.VDD / 2


def raw_text(names, rows, plotname="Noise Spectral Density Curves"):
    lines = ["Title: * test", "Date: today", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "inoise_spectrum",
         "onoise.m.x1.xmn.msky130_fd_pr__nfet_01v8",
         "onoise.m.x1.xmn.msky130_fd_pr__nfet_01v8.1overf",
         "onoise.m.x1.xmn.msky130_fd_pr__nfet_01v8.id",
         "onoise_r.x1.xr.x0.rbody", "onoise_r.x1.xr.x0.rbody_1overf", "onoise_r.x1.xr.x0.rbody_thermal",
         "onoise_rref", "onoise_rref_thermal", "onoise_spectrum"]
ROW = [1e6, 1e-9, 5e-12, 4e-12, 3e-12, 2e-12, 0.0, 2e-12, 1e-13, 1e-13, math.sqrt(29.01) * 1e-12]


def test_mean_phase_shift_of_two_outputs():
    time_ref, ref = make_cases.single_output(seed=3)
    time_pert, pert = make_cases.single_output(jump_time=6 * PERIOD, jump_cycles=0.02, seed=4)
    time_late, late = make_cases.single_output(jump_time=6 * PERIOD, jump_cycles=0.01, seed=4)
    dphi = mean_phase_shift(time_ref, [ref, ref], time_pert, [pert, late], THRESHOLD, after=11 * PERIOD)
    assert dphi == pytest.approx(2 * math.pi * 0.015, abs=1e-4)
    with pytest.raises(ValueError):
        mean_phase_shift(time_ref, [ref], time_pert, [pert, late], THRESHOLD, after=11 * PERIOD)


def test_injected_charge_off_the_corners():
    # a 60 ps triangle of 0.25 fC sampled every 10 ps from 3 ps before it
    time = np.arange(-3e-12, 80e-12, 10e-12)
    peak = 2 * 0.25e-15 / 60e-12
    current = np.interp(time, [0, 30e-12, 60e-12], [0, peak, 0], left=0, right=0)
    expected = sum((b - a) * (i + j) / 2 for a, b, i, j in zip(time, time[1:], current, current[1:]))
    assert injected_charge(time, current) == pytest.approx(expected, rel=1e-12)
    assert injected_charge(time, current) == pytest.approx(0.25e-15, rel=0.05)
    assert injected_charge([0, 1e-9, 3e-9], [2e-6, 2e-6, 2e-6]) == pytest.approx(6e-15, rel=1e-12)


def test_injected_charge_rejects_nan():
    with pytest.raises(MeasurementError, match="finite"):
        injected_charge([0, 1e-12, 2e-12], [0, math.nan, 0])


def test_history_step_before_the_pulse():
    time_ref = np.array([0.0, 1e-12, 2e-12, 3e-12, 4e-12])
    ref = {"v(a)": np.array([0.5, 0.51, 0.52, 0.53, 0.54]), "v(b)": np.ones(5)}
    # the run takes its own points and leaves the reference from 3 ps, where its pulse begins
    time_run = np.array([0.0, 1.5e-12, 2e-12, 3e-12, 4e-12])
    run = {"v(a)": [0.5, 0.515, 0.52, 0.60, 0.70], "v(b)": [1.0, 1.0, 1.0, 1.2, 1.3]}
    assert history_step(time_ref, ref, time_run, run, before=3e-12) == pytest.approx(0.0, abs=1e-12)
    assert history_step(time_ref, ref, time_run, run, before=3.5e-12) == pytest.approx(0.2, abs=1e-12)
    shifted = {"v(a)": [0.5, 0.515, 0.52, 0.60, 0.70], "v(b)": [1.0, 1.004, 1.0, 1.2, 1.3]}
    assert history_step(time_ref, ref, time_run, shifted, before=3e-12) == pytest.approx(0.004 * 2 / 3, rel=1e-9)


@pytest.mark.parametrize("time_run, run, before, message", [
    ([0.0, 1e-12, 2e-12], {"v(b)": [0.5, 0.51, 0.52]}, 2e-12, "lacks v\\(a\\)"),
    ([0.0, 1e-12, 2e-12], {"v(a)": [0.5, 0.51, 0.52]}, 0.5e-12, "fewer than two"),
    ([0.5e-12, 1e-12, 2e-12], {"v(a)": [0.5, 0.51, 0.52]}, 2e-12, "does not span"),
    ([0.0, 1e-12, 2e-12], {"v(a)": [0.5, math.nan, 0.52]}, 2e-12, "not finite"),
])
def test_history_step_faults(time_run, run, before, message):
    with pytest.raises(MeasurementError, match=message):
        history_step([0.0, 1e-12, 2e-12], {"v(a)": [0.5, 0.51, 0.52]}, time_run, run, before)


def test_contributor_labels():
    assert contributor_label("m.xdut.xcore.xmns0.msky130_fd_pr__nfet_01v8") == "xcore_xmns0"
    assert contributor_label("r.xdut.xbias.xrf0.x0.rbody") == "xbias_xrf0"
    assert contributor_label("rref") == "rref"


def test_contributors_ranked_and_split():
    sources = {
        "m.xdut.xcore.xmns0.msky130_fd_pr__nfet_01v8": (5.5e-24, 4.5e-24),
        "r.xdut.xbias.xrf0.x0.rbody": (1.5e-24, 0.0),
        "r.xdut.xbias.xrf0.x0.rhead": (1e-24, 0.0),
        "m.xdut.xcore.xmps0.msky130_fd_pr__pfet_01v8": (2e-24, 0.5e-24),
    }
    ranked = contributors(sources, count=2)
    assert [label for label, _, _ in ranked] == ["xcore_xmns0", "xbias_xrf0"]
    assert ranked[0][1:] == pytest.approx((45.0, 10.0))
    assert ranked[1][1:] == pytest.approx((0.0, 25.0))
    # the same sources listed in the other order rank the same
    assert contributors(dict(reversed(list(sources.items()))), count=2) == ranked


def test_contributors_of_a_silent_spectrum():
    with pytest.raises(MeasurementError, match="no noise"):
        contributors({"rref": (0.0, 0.0)})


def test_noise_sources_from_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, [ROW]))
    vectors = read_noise_raw(path)
    assert vectors["frequency"][0] == 1e6
    sources = noise_sources(vectors)
    assert set(sources) == {"m.x1.xmn.msky130_fd_pr__nfet_01v8", "r.x1.xr.x0.rbody", "rref"}
    psd, flicker = sources["m.x1.xmn.msky130_fd_pr__nfet_01v8"]
    assert psd == pytest.approx(25e-24) and flicker == pytest.approx(16e-24)
    assert sources["r.x1.xr.x0.rbody"] == pytest.approx((4e-24, 0.0))
    assert sources["rref"] == pytest.approx((1e-26, 0.0))
    assert sum(psd for psd, _ in sources.values()) == pytest.approx(vectors["onoise_spectrum"][0] ** 2)


def test_noise_sources_at_a_second_point(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, [ROW, [2e6] + [2 * value for value in ROW[1:]]]))
    sources = noise_sources(read_noise_raw(path), point=1)
    assert sources["rref"][0] == pytest.approx(4e-26)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Noise Spectral Density Curves", "Transient Analysis"), "not a noise spectrum"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "values, 12 expected"),
    (lambda text: text.replace("1.000000000000000e-13", "nan", 1), "not finite"),
    (lambda text: text.replace("Values:", "Data:"), "not an ASCII rawfile"),
])
def test_read_noise_raw_faults(tmp_path, edit, message):
    path = tmp_path / "noise.raw"
    path.write_text(edit(raw_text(NAMES, [ROW])))
    with pytest.raises(MeasurementError, match=message):
        read_noise_raw(path)


NETLIST = """\
.subckt cell vdd vss bias n0 n1 n2
XMPS0 p0 bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2
+ nf=1 mult=1 m=1
XMPI0 n1 n0 p0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMNI0 n1 n0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMPL1 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMNG n2 n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMNS2 n2 bias q2 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
XMNW2 q2 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends cell
.subckt other vdd vss n1
XMNO n1 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends other
"""


def test_channel_devices_stop_at_rails_and_gates():
    assert sorted(channel_devices(NETLIST, "cell", "n1")) == ["XMNI0", "XMPI0", "XMPL1", "XMPS0"]
    assert sorted(channel_devices(NETLIST, "cell", "N2")) == ["XMNG", "XMNS2", "XMNW2"]


@pytest.mark.parametrize("subckt, node, message", [
    ("missing", "n1", "no MOS device"),
    ("cell", "bias", "no channel"),
])
def test_channel_devices_faults(subckt, node, message):
    with pytest.raises(MeasurementError, match=message):
        channel_devices(NETLIST, subckt, node)


def modulated_edges(depth, carrier=300e6, fm=1e6, stop=4e-6, drift=0.0):
    """Rising edges of a carrier whose frequency is carrier (1 + depth sin(2 pi fm t) + drift t)."""
    time = np.linspace(0, stop, int(stop * carrier * 40))
    frequency = carrier * (1 + depth * np.sin(2 * np.pi * fm * time) + drift * time)
    cycles = np.concatenate([[0.0], np.cumsum(np.diff(time) * (frequency[1:] + frequency[:-1]) / 2)])
    whole = np.arange(1, int(cycles[-1]))
    return np.interp(whole, cycles, time)


@pytest.mark.parametrize("depth", [1e-4, 3e-4])
def test_modulation_depth_known(depth):
    found, mean = modulation_depth(modulated_edges(depth, drift=2e3), 1e6, start=0.5e-6)
    assert found == pytest.approx(depth, rel=0.02)
    assert mean == pytest.approx(300e6 * (1 + 2e3 * 2.25e-6), rel=1e-4)
    # modulation at another frequency is not taken for it
    other, _ = modulation_depth(modulated_edges(depth, fm=2.5e6), 1e6, start=0.5e-6)
    assert other < depth / 20


def test_modulation_depth_faults():
    with pytest.raises(MeasurementError, match="fewer than three"):
        modulation_depth([1e-9, 2e-9], 1e6, start=0)
    with pytest.raises(MeasurementError, match="two modulation periods"):
        modulation_depth(np.arange(1, 300) / 300e6, 1e6, start=0)
    with pytest.raises(MeasurementError, match="increasing"):
        modulation_depth([3e-9, 2e-9, 4e-9, 5e-9], 1e6, start=0)
