import pytest

from ratlaf import standin

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"

[[spec]]
name = "tune_step"
figure = "tune.step_pct"
max = 3

[[spec]]
name = "tune_span"
figure = "tune.span_pct"
min = 35
"""


def logs(**corners):
    def read(bench, corner):
        assert bench == "tune"
        if corner not in corners:
            raise standin.StandInError(f"no log at {corner}")
        return corners[corner]
    return read


def test_met_at_every_corner():
    values, low, high, within = standin.judge(
        "tune_step", LIMITS, logs(tt="span_pct = 37.8\nstep_pct = 2.768\n", ss_cold="step_pct = 2.953\n"))
    assert values == {"tt": 2.768, "ss_cold": 2.953}
    assert (low, high, within) == (None, 3, True)


@pytest.mark.parametrize("first, second", [("2.5", "3.2"), ("3.2", "2.5")])
def test_one_corner_over_the_max_misses_in_either_order(first, second):
    *_, within = standin.judge("tune_step", LIMITS, logs(tt=f"step_pct = {first}\n", ss_cold=f"step_pct = {second}\n"))
    assert not within


def test_a_min_row_is_judged_from_below():
    *_, within = standin.judge("tune_span", LIMITS, logs(tt="span_pct = 36\n", ss_cold="span_pct = 17.5\n"))
    assert not within
    *_, within = standin.judge("tune_span", LIMITS, logs(tt="span_pct = 36\n", ss_cold="span_pct = 70\n"))
    assert within


def test_missing_corner_fails():
    with pytest.raises(standin.StandInError):
        standin.judge("tune_step", LIMITS, logs(tt="step_pct = 2.7\n"))


@pytest.mark.parametrize("text", ["", "step_pct = nan-ish\n", "step_pct = 2.7\nstep_pct = 2.8\n", "step = 2.7\n"])
def test_garbled_or_repeated_figure_fails(text):
    with pytest.raises(standin.StandInError):
        standin.judge("tune_step", LIMITS, logs(tt=text, ss_cold="step_pct = 2.7\n"))


def test_unknown_row_and_broken_limits_fail():
    with pytest.raises(standin.StandInError):
        standin.judge("no_such_row", LIMITS, logs())
    with pytest.raises(standin.StandInError):
        standin.judge("tune_step", "[[spec]\nname=", logs())


def test_cli_fails_without_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(standin, "RUNS", tmp_path)
    assert standin.main(["tune_step"]) == 1
    assert "cannot judge" in capsys.readouterr().out
