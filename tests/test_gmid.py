import math

import numpy as np
import pytest

from ratlaf import gmid


def write_table(folder, rows):
    path = folder / "nfet_01v8_lvt_tt.csv"
    lines = [",".join(gmid.COLUMNS)]
    for length, vsb, vgs, id_um in rows:
        values = [length, vsb, vgs, id_um, 20.0, 0.0, 0.0, 0.4, vgs / 4, 0.0, 0.0, 0.0]
        lines.append(",".join(f"{v:g}" for v in values))
    path.write_text("\n".join(lines) + "\n")


def test_at_density_known_answer(tmp_path):
    # a decade of current for every 0.1 V of VGS, so 1 uA/um sits at 0.55 V exactly
    rows = [(1.0, 0.0, 0.4 + 0.1 * k, 10 ** (k - 7.5)) for k in range(4)]
    rows += [(2.0, 0.0, 0.5 + 0.1 * k, 10 ** (k - 7.5)) for k in range(4)]
    write_table(tmp_path, rows)
    point = gmid.at_density("nfet_01v8_lvt", "tt", 1.0, 0.0, 1e-6, folder=tmp_path)
    assert point["vgs"] == pytest.approx(0.55, abs=1e-6)
    assert point["vdsat"] == pytest.approx(0.55 / 4, abs=1e-6)
    # the other length is 0.1 V higher: the lookup must not mix the two
    longer = gmid.at_density("nfet_01v8_lvt", "tt", 2.0, 0.0, 1e-6, folder=tmp_path)
    assert longer["vgs"] - point["vgs"] == pytest.approx(0.1, abs=1e-6)
    assert gmid.at_density("nfet_01v8_lvt", "tt", 1.0, 0.0, 10e-6, folder=tmp_path)["vgs"] == pytest.approx(0.65, abs=1e-6)


def test_at_density_outside_or_missing_fails(tmp_path):
    write_table(tmp_path, [(1.0, 0.0, 0.4 + 0.1 * k, 10 ** (k - 7.5)) for k in range(4)])
    with pytest.raises(ValueError, match="outside"):
        gmid.at_density("nfet_01v8_lvt", "tt", 1.0, 0.0, 1e-3, folder=tmp_path)
    with pytest.raises(ValueError, match="no sweep"):
        gmid.at_density("nfet_01v8_lvt", "tt", 4.0, 0.0, 1e-6, folder=tmp_path)
    with pytest.raises(FileNotFoundError):
        gmid.at_density("nfet_01v8_lvt", "ss_cold", 1.0, 0.0, 1e-6, folder=tmp_path)


def stack_columns(vgs, vsb=1.0):
    # a decade every 0.115 V (gm/ID 20), 1 % more with the drain 20 mV up, two gates of 5 fF
    current = 1e-9 * 10 ** ((vgs - 0.2) / 0.115)
    return [current, current * 1.01, np.full(vgs.size, 0.1), np.full(vgs.size, 0.3), np.full(vgs.size, vsb + 0.06),
            np.full(vgs.size, 5e-15), np.full(vgs.size, 5e-15)]


def test_stack_rows_known_answer():
    vgs = np.arange(0.0, 0.5, 0.005)
    rows = gmid.stack_rows(vgs, 1.0, stack_columns(vgs))
    row = dict(zip(gmid.COLUMNS[2:], rows[40]))
    assert row["gm_id"] == pytest.approx(math.log(10) / 0.115, rel=1e-3)
    assert row["gds"] == pytest.approx(0.01 * row["id_um"] * gmid.WIDTH / gmid.VDS_STEP, rel=1e-6)
    # the lower devices' 60 mV of triode drop adds to the drain-side device's own 0.1 V
    assert row["vdsat"] == pytest.approx(0.16, abs=1e-9)
    assert row["cgg"] == pytest.approx(10e-15)


def test_stack_rows_garbled_sweep_fails():
    vgs = np.arange(0.0, 0.5, 0.005)
    columns = stack_columns(vgs)
    with pytest.raises(ValueError, match="columns"):
        gmid.stack_rows(vgs, 1.0, columns[:4])
    columns[0] = columns[0].copy()
    columns[0][10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        gmid.stack_rows(vgs, 1.0, columns)
