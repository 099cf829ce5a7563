"""THD yield record: share, spread and misses from sampled thd runs."""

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
