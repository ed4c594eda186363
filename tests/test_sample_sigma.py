import pytest

from aucro import MeasurementError
from tools.sample_sigma import main, summary


def write_samples(folder, delays, extra=""):
    for sample, delay in enumerate(delays, start=1):
        run = folder / "spec" / "buffer" / f"tt_27C_1v80_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"duty_err_pct = 0.5\ndelay_ps = {delay}\n{extra}")


def test_known_sigma(tmp_path):
    write_samples(tmp_path, [338.0, 340.0, 342.0, 336.0])
    count, mean, sigma, worst = summary(tmp_path, ["delay_ps"])["delay_ps"]
    assert (count, worst) == (4, 3)
    assert mean == pytest.approx(339.0)
    assert sigma == pytest.approx(2.5820, abs=1e-4)


def test_nominal_run_is_not_a_sample(tmp_path):
    write_samples(tmp_path, [1.0, 3.0])
    nominal = tmp_path / "spec" / "buffer" / "tt_27C_1v80"
    nominal.mkdir()
    (nominal / "command.log").write_text("delay_ps = 1000\n")
    assert summary(tmp_path, ["delay_ps"])["delay_ps"][:3] == pytest.approx((2, 2.0, 1.4142136))


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    with pytest.raises(MeasurementError, match="sample 1: missing value rise_ps"):
        summary(tmp_path, ["rise_ps"])


def test_garbled_log_fails(tmp_path):
    write_samples(tmp_path, ["1.0", "2.O"])
    with pytest.raises(MeasurementError, match="sample 2"):
        summary(tmp_path, ["delay_ps"])


def test_no_samples_fail(tmp_path, capsys):
    assert main([str(tmp_path), "delay_ps"]) == 1
    assert "no sample folder" in capsys.readouterr().err
