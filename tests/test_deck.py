import pytest

from analysis import MeasurementError, deck


def test_params_last_wins(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("* title\n.param period=488.28125n nreset=8 amp={vdd/2}\n.param nreset=4 tstretch=2u\n")
    values = deck.params(path)
    assert values["period"] == pytest.approx(488.28125e-9)
    assert values["nreset"] == 4
    assert values["tstretch"] == pytest.approx(2e-6)
    assert "amp" not in values
    with pytest.raises(MeasurementError):
        deck.need(values, "nrecord")


def test_log_values(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vg_clocked = 0.6012\nsupply_a            =  -1.5e-04 from=  1e-06 to=  2e-06\nnoise\n")
    assert deck.log_values(path) == {"vg_clocked": 0.6012, "supply_a": -1.5e-4}
    path.write_text("x = 1\nx = 2\n")
    with pytest.raises(MeasurementError):
        deck.log_values(path)
    with pytest.raises(MeasurementError):
        deck.log_values(tmp_path / "absent.log")
