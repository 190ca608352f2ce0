import numpy as np
import pytest

from analysis import MeasurementError, benches

SUPPLY = 1.8
PERIOD = 100e-9
STEP = 1e-12


def edge(time, at, slope=20e-12):
    """A rising edge from 0 to SUPPLY, centred on at."""
    return SUPPLY * np.clip((time - at) / slope + 0.5, 0, 1)


def waveforms(widths, set_times, inputs):
    """Strobe, q, qb and input difference for one decision a period, the strobe at 0.6 periods.

    set_times[k] is when the latch has flipped to the sign of inputs[k], None for a latch
    that stays where it was. The output that rises moves 80 ps before the other falls.
    """
    time = np.arange(0, len(widths) * PERIOD + STEP / 2, STEP)
    strobe = np.zeros_like(time)
    q = np.zeros_like(time)
    qb = np.full_like(time, SUPPLY)
    difference = np.zeros_like(time)
    state = 0
    for k, (width, settle, value) in enumerate(zip(widths, set_times, inputs)):
        start = (k + 0.6) * PERIOD
        strobe += edge(time, start) - edge(time, start + width)
        now = (time >= k * PERIOD) & (time < (k + 1) * PERIOD)
        difference[now] = value
        if settle is not None and int(value > 0) != state:
            state = int(value > 0)
            rising, falling = (q, qb) if state else (qb, q)
            rising += edge(time, start + settle - 80e-12)
            falling -= edge(time, start + settle)
    return time, strobe, q, qb, difference


def figures(widths, set_times, inputs):
    time, strobe, q, qb, difference = waveforms(widths, set_times, inputs)
    decisions = benches.latch_decisions(time, strobe, q, qb, difference, SUPPLY / 2, 0)
    return decisions, benches.decision_figures(decisions)


def test_alternating_decisions_inside_the_pulse():
    decisions, found = figures([1.4e-9, 1.5e-9, 1.6e-9, 1.45e-9], [0.5e-9, 0.6e-9, 0.4e-9, 0.55e-9],
                               [1e-3, -1e-3, 1e-3, -1e-3])
    assert [d["bit"] for d in decisions] == [1, 0, 1, 0]
    assert found["strobe_ns"] == pytest.approx(1.4, abs=0.005)
    assert found["decision_ns"] == pytest.approx(0.6, abs=0.005)
    assert found["set_margin_ns"] == pytest.approx(0.9, abs=0.005)
    assert found["wrong_decisions"] == 0


def test_worst_margin_in_either_order():
    widths = [1.4e-9, 1.9e-9]
    sets = [0.5e-9, 1.2e-9]
    inputs = [1e-3, -1e-3]
    assert figures(widths, sets, inputs)[1]["set_margin_ns"] == pytest.approx(0.7, abs=0.005)
    assert figures(widths[::-1], sets[::-1], inputs)[1]["set_margin_ns"] == pytest.approx(0.7, abs=0.005)
    assert figures(widths[::-1], sets[::-1], inputs)[1]["decision_ns"] == pytest.approx(1.2, abs=0.005)
    assert figures(widths[::-1], sets[::-1], inputs)[1]["strobe_ns"] == pytest.approx(1.4, abs=0.005)


def test_late_latch_is_a_negative_margin_but_a_right_bit():
    decisions, found = figures([1.4e-9, 1.4e-9, 1.4e-9], [0.5e-9, 2.1e-9, 0.5e-9], [1e-3, -1e-3, 1e-3])
    assert found["set_margin_ns"] == pytest.approx(-0.7, abs=0.005)
    assert found["decision_ns"] == pytest.approx(2.1, abs=0.005)
    assert found["wrong_decisions"] == 0


def test_missing_latch_edge_is_wrong_and_negative():
    decisions, found = figures([1.4e-9, 1.4e-9, 1.4e-9, 1.4e-9], [0.5e-9, None, 0.5e-9, 0.5e-9],
                               [1e-3, -1e-3, 1e-3, -1e-3])
    assert decisions[1]["set"] is None
    assert decisions[1]["bit"] == 1
    # the next decision finds the latch already at its bit, so it never sets either
    assert decisions[2]["set"] is None
    assert found["wrong_decisions"] == 2
    assert found["set_margin_ns"] < -90
    assert found["decision_ns"] > 90


def test_latch_the_wrong_way_is_counted():
    time, strobe, q, qb, difference = waveforms([1.4e-9] * 3, [0.5e-9] * 3, [1e-3, -1e-3, 1e-3])
    # the latch follows the inputs, and the judged input is the other sign
    decisions = benches.latch_decisions(time, strobe, q, qb, -difference, SUPPLY / 2, 0)
    assert benches.decision_figures(decisions)["wrong_decisions"] == 3
    # q and qb swapped read as the opposite bits too
    decisions = benches.latch_decisions(time, strobe, qb, q, difference, SUPPLY / 2, 0)
    assert benches.decision_figures(decisions)["wrong_decisions"] == 3


def test_warm_up_strobes_are_left_out():
    time, strobe, q, qb, difference = waveforms([1.0e-9, 1.4e-9, 1.5e-9], [0.9e-9, 0.5e-9, 0.6e-9],
                                                [1e-3, -1e-3, 1e-3])
    decisions = benches.latch_decisions(time, strobe, q, qb, difference, SUPPLY / 2, PERIOD)
    assert len(decisions) == 2
    assert benches.decision_figures(decisions)["strobe_ns"] == pytest.approx(1.4, abs=0.005)


def test_strobe_that_never_falls_fails():
    time, strobe, q, qb, difference = waveforms([1.4e-9, 1.4e-9], [0.5e-9, 0.5e-9], [1e-3, -1e-3])
    cut = time < 1.6 * PERIOD + 1e-9
    with pytest.raises(MeasurementError):
        benches.latch_decisions(time[cut], strobe[cut], q[cut], qb[cut], difference[cut], SUPPLY / 2, 0)
    with pytest.raises(MeasurementError):
        benches.decision_figures([])


def write_run(folder, deck_text, rows):
    deck = folder / "comparator.sp"
    deck.write_text(deck_text)
    lines = ["time v(strobe) v(q) v(qb) v(inp) v(inn)"]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / "decide.txt").write_text("\n".join(lines) + "\n")
    return deck


def run_rows(decisions):
    time, strobe, q, qb, difference = waveforms([1.4e-9] * decisions, [0.5e-9] * decisions,
                                                [(-1) ** k * 1e-3 for k in range(decisions)])
    keep = np.unique(np.concatenate([np.arange(0, len(time), 500), np.nonzero(np.diff(strobe) != 0)[0],
                                     np.nonzero(np.diff(q) != 0)[0], np.nonzero(np.diff(qb) != 0)[0],
                                     [len(time) - 1]]))
    return np.column_stack([time, strobe, q, qb, 0.9 + difference / 2, 0.9 - difference / 2])[keep]


DECK = "* comparator\n.param period=100n nwarm=1 ndecide=3\n"


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    deck = write_run(tmp_path, DECK, run_rows(4))
    assert benches.main(["comparator", str(deck), "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["set_margin_ns"]) == pytest.approx(0.9, abs=0.01)
    assert float(printed["wrong_decisions"]) == 0


def test_post_script_fails_on_a_short_or_truncated_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    rows = run_rows(4)

    # record stops after three of the four periods
    deck = write_run(tmp_path, DECK, rows[rows[:, 0] < 3 * PERIOD])
    assert benches.main(["comparator", str(deck), "--folder", str(tmp_path)]) == 1

    # a strobe more than the deck's decisions
    deck = write_run(tmp_path, "* comparator\n.param period=100n nwarm=0 ndecide=3\n", rows)
    assert benches.main(["comparator", str(deck), "--folder", str(tmp_path)]) == 1

    # file cut in the middle of a line
    deck = write_run(tmp_path, DECK, rows)
    text = (tmp_path / "decide.txt").read_text()
    (tmp_path / "decide.txt").write_text(text[:len(text) // 2])
    assert benches.main(["comparator", str(deck), "--folder", str(tmp_path)]) == 1

    # no supply from signoff
    monkeypatch.delenv("SIGNOFF_VDD")
    deck = write_run(tmp_path, DECK, rows)
    assert benches.main(["comparator", str(deck), "--folder", str(tmp_path)]) == 1
