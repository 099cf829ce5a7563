"""Sampled yields: THD share, spread and misses from sampled thd runs, and the trim samples' image rejection."""

import shutil
from pathlib import Path

import pytest

from ratlaf import yields


def write_sample(root, corner, seed, text):
    folder = root / corner / "spec" / "thd" / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def thd_log(thd):
    return f"code = 24\nvout_pp_mv = 100.2\nthd_db = {thd}\nthd_ok = {1 if thd <= -40 else 0}\n"


@pytest.mark.parametrize("values", [(-50.0, -38.5, -45.0, -41.0), (-38.5, -41.0, -45.0, -50.0)])
def test_share_and_spread_in_either_order(tmp_path, values):
    for seed, thd in enumerate(values, start=1):
        write_sample(tmp_path, "tt", seed, thd_log(thd))
    result = yields.summary(yields.collect(tmp_path / "tt", "tt"))
    assert result["count"] == 4
    assert result["share"] == pytest.approx(0.75)
    assert result["greatest"] == -38.5
    assert result["least"] == -50.0
    assert [thd for _seed, thd, _reason in result["misses"]] == [-38.5]


def test_refused_part_is_a_miss(tmp_path):
    write_sample(tmp_path, "ff_hot", 1, thd_log(-45.0))
    write_sample(tmp_path, "ff_hot", 2, "# failed part: fit residual 9 %\nthd_ok = 0\n")
    result = yields.summary(yields.collect(tmp_path / "ff_hot", "ff_hot"))
    assert result["share"] == pytest.approx(0.5)
    assert result["misses"][0][1] is None and "residual" in result["misses"][0][2]
    assert "refused by the trim" in yields.table({"ff_hot": result}, "a run")


def test_limit_is_inclusive(tmp_path):
    write_sample(tmp_path, "tt", 1, thd_log(-40.0))
    assert yields.summary(yields.collect(tmp_path / "tt", "tt"))["share"] == 1.0


def test_garbled_log_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "thd_db = banana\n")
    with pytest.raises(yields.YieldError):
        yields.collect(tmp_path / "tt", "tt")


def test_no_samples_fails(tmp_path):
    with pytest.raises(yields.YieldError):
        yields.collect(tmp_path / "tt", "tt")
    assert yields.main(["--runs", str(tmp_path), "--corners", "tt", "--out", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_table_fits_its_columns():
    results = {"ff_hot": {"count": 20, "share": 0.95, "misses": [(16, -38.7, "")], "least": -49.6, "median": -45.8,
                          "greatest": -38.7}}
    lines = yields.table(results, "a run").splitlines()
    borders = [index for index, line in enumerate(lines) if line.startswith("====")]
    assert len(borders) == 3
    gaps = [index for index, char in enumerate(lines[borders[0]]) if char == " "]
    # every cell but the last ends before the gap that follows its border
    for line in lines[borders[0] + 1:borders[2]]:
        if line.startswith("===="):
            continue
        assert all(line[index] == " " for index in gaps if index < len(line)), line


# image rejection of the trim bench's samples, from the fixture logs in tests/cases/iq/
IQ_CASES = Path(__file__).resolve().parent / "cases" / "iq"


def test_an_iq_sample_reads_its_figure_and_flag():
    assert yields.read_iq_sample(IQ_CASES / "good.log") == (27.415, 1, "")
    assert yields.read_iq_sample(IQ_CASES / "miss.log") == (17.902, 0, "")


def test_a_refused_iq_sample_is_a_miss_without_a_figure():
    irr, flag, reason = yields.read_iq_sample(IQ_CASES / "refused.log")
    assert irr is None and flag == 0 and "residual" in reason


@pytest.mark.parametrize("case, message", [
    ("no_irr.log", "irr_ok"), ("no_figure.log", "no irr_db"), ("garbled_number.log", "as a number"),
    ("nan.log", "as a number"), ("bad_flag.log", "irr_ok"), ("wrong_flag.log", "disagrees"),
    ("repeated.log", "irr_ok"), ("absent.log", "missing"),
])
def test_a_garbled_or_missing_iq_sample_fails(case, message):
    with pytest.raises(yields.YieldError, match=message):
        yields.read_iq_sample(IQ_CASES / case)


def iq_tree(root, cases):
    for n, case in enumerate(cases, start=1):
        folder = root / "trim" / f"ss_cold_sample_{n}"
        folder.mkdir(parents=True)
        shutil.copy(IQ_CASES / case, folder / "command.log")


def test_iq_samples_reads_every_sample_in_order(tmp_path):
    iq_tree(tmp_path, ["good.log", "miss.log", "refused.log", "good.log"])
    samples = yields.iq_samples(tmp_path, count=4)
    assert [s[0] for s in samples] == [1, 2, 3, 4]
    assert [s[1] for s in samples] == [27.415, 17.902, None, 27.415]


def test_iq_samples_fail_on_a_missing_or_garbled_sample(tmp_path):
    iq_tree(tmp_path, ["good.log", "miss.log", "good.log"])
    with pytest.raises(yields.YieldError, match="ss_cold_sample_4"):
        yields.iq_samples(tmp_path, count=4)
    with pytest.raises(yields.YieldError, match="missing"):
        yields.iq_samples(tmp_path / "none")
    garbled = tmp_path / "garbled"
    iq_tree(garbled, ["good.log", "garbled_number.log"])
    with pytest.raises(yields.YieldError, match="as a number"):
        yields.iq_samples(garbled, count=2)


@pytest.mark.parametrize("values", [[33.0, 18.0, 25.0, None, 31.0], [None, 31.0, 25.0, 18.0, 33.0]])
def test_iq_spread_in_either_order(values):
    result = yields.iq_spread(values)
    assert result["count"] == 5 and result["refused"] == 1
    assert result[20.0] == pytest.approx(3 / 5)
    assert result[30.0] == pytest.approx(2 / 5)
    assert result["least"] == 18.0 and result["greatest"] == 33.0 and result["median"] == 28.0
    # the limits are inclusive
    assert yields.iq_spread([20.0, 30.0])[20.0] == 1.0 and yields.iq_spread([20.0, 30.0])[30.0] == 0.5


def test_iq_spread_of_nothing_fails():
    with pytest.raises(yields.YieldError):
        yields.iq_spread([])
