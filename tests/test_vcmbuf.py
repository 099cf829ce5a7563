import numpy as np
import pytest

from ratlaf import post
from ratlaf.post import PostError

FREQ = np.logspace(5, 9, 161)
SUPPLY_FREQ = np.logspace(3, 7, 161)


def write(path, header, columns):
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def ramp(final_time=40e-6, settle=12e-6, final=1.015, start_level=0.2):
    # supply ramps 0 to 1.8 V over 10 us, so it crosses 90 % at 9 us
    time = np.linspace(0, final_time, 4001)
    supply = 1.8 * np.clip(time / 10e-6, 0, 1)
    ref = np.where(time < settle, start_level + (final - start_level) * time / settle, final)
    return time, supply, ref


def write_bench(folder, ref, z_ohm_per_hz=1e-6):
    # loop: one pole at 5 kHz, 10 MHz crossing, no delay, so 90 degrees of margin
    loop = (10e6 / 5e3) / (1 + 1j * FREQ / 5e3)
    write(folder / "vcmbuf_loop.dat", "frequency v(ref) v(ref) v(xdut.inn) v(xdut.inn)",
          [FREQ, -loop.real, -loop.imag, np.ones(FREQ.size), np.zeros(FREQ.size)])
    # an inductor: |Z| = z_ohm_per_hz f
    impedance = 1j * z_ohm_per_hz * FREQ
    write(folder / "vcmbuf_z.dat", "frequency v(ref) v(ref)", [FREQ, impedance.real, impedance.imag])
    # supply to REF: a zero at 100 kHz over -60 dB, so -60 + 20 log10(sqrt(1 + 20^2)) at 2 MHz
    supply = 1e-3 * (1 + 1j * SUPPLY_FREQ / 100e3)
    write(folder / "vcmbuf_supply.dat", "frequency v(ref) v(ref)", [SUPPLY_FREQ, supply.real, supply.imag])
    write(folder / "vcmbuf_op.dat", "ref v(ref)", [[1.015], [1.015]])
    time, supply, _ = ramp()
    write(folder / "vcmbuf_start.dat", "time v(vdd) v(ref)", [time, supply, ref])


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_startup_known_answer():
    time, supply, ref = ramp(settle=12e-6)
    # REF reaches 5 mV under 1.015 V at 12 us less 5 mV of its 0.815 V rise over 12 us
    expected = 12e-6 * (1 - 5e-3 / 0.815) - 9e-6
    assert post.startup_time(time, supply, ref, 1.015) == pytest.approx(expected, abs=2e-8)


def test_startup_before_the_supply_is_zero():
    time, supply, ref = ramp(settle=5e-6)
    assert post.startup_time(time, supply, ref, 1.015) == 0.0


def test_startup_catches_factor_two():
    time, supply, ref = ramp(settle=15e-6)
    assert post.startup_time(time, supply, ref, 1.015) == pytest.approx(15e-6 * (1 - 5e-3 / 0.815) - 9e-6,
                                                                           abs=2e-8)


def test_ref_that_never_starts_fails():
    time, supply, _ = ramp()
    with pytest.raises(PostError, match="did not start"):
        post.startup_time(time, supply, np.zeros(time.size), 1.015)


def test_ref_that_settles_at_the_end_fails():
    time, supply, ref = ramp(settle=38e-6)
    with pytest.raises(PostError, match="near the end"):
        post.startup_time(time, supply, ref, 1.015)


def test_supply_that_never_rises_fails():
    time, _, ref = ramp()
    with pytest.raises(PostError, match="never rises"):
        post.startup_time(time, np.zeros(time.size), ref, 1.015)


def test_impedance_known_answer():
    impedance = 1j * 1e-6 * FREQ
    assert post.impedance_at(FREQ, impedance, 12e6) == pytest.approx(12.0, rel=1e-3)
    assert post.impedance_at(FREQ, impedance, 100e6) == pytest.approx(100.0, rel=1e-3)


def test_impedance_outside_the_sweep_fails():
    with pytest.raises(PostError, match="outside"):
        post.impedance_at(FREQ, np.ones(FREQ.size), 2e9)


def test_vcmbuf_prints_every_figure(tmp_path, capsys):
    _, _, ref = ramp(settle=12e-6)
    write_bench(tmp_path, ref, z_ohm_per_hz=2e-6)
    post.vcmbuf(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["pm_deg"] == pytest.approx(90.0, abs=1.0)
    assert values["z_12mhz_ohm"] == pytest.approx(24.0, rel=1e-3)
    assert values["z_30mhz_ohm"] == pytest.approx(60.0, rel=1e-3)
    assert values["z_100mhz_ohm"] == pytest.approx(200.0, rel=1e-3)
    assert values["ref_supply_db"] == pytest.approx(-60 + 20 * np.log10(np.hypot(1, 20)), abs=0.01)
    assert values["startup_us"] == pytest.approx(12 * (1 - 5e-3 / 0.815) - 9, abs=0.02)


def test_supply_gain_known_answer():
    # a first-order high pass at 1 MHz: -3.01 dB at its corner, 20 dB a decade under it
    response = 1j * (SUPPLY_FREQ / 1e6) / (1 + 1j * SUPPLY_FREQ / 1e6)
    assert post.supply_gain_db(SUPPLY_FREQ, response, 10e3, 1e6) == pytest.approx(-3.01, abs=0.01)
    assert post.supply_gain_db(SUPPLY_FREQ, response, 10e3, 100e3) == pytest.approx(-20.04, abs=0.01)
    assert post.supply_gain_db(SUPPLY_FREQ, -response, 10e3, 100e3) == pytest.approx(-20.04, abs=0.01)


def test_supply_gain_picks_the_highest_either_way():
    rising = 1e-3 * SUPPLY_FREQ / 10e3
    falling = rising[::-1]
    # rising: -60 dB at 10 kHz, -13.98 at 2 MHz; falling: -13.98 dB at 5 kHz, -60 at 1 MHz
    assert post.supply_gain_db(SUPPLY_FREQ, rising, 10e3, 2e6) == pytest.approx(-13.98, abs=0.01)
    assert post.supply_gain_db(SUPPLY_FREQ, falling, 5e3, 1e6) == pytest.approx(-13.98, abs=0.01)


def test_supply_gain_outside_the_sweep_fails():
    with pytest.raises(PostError, match="outside"):
        post.supply_gain_db(SUPPLY_FREQ, np.ones(SUPPLY_FREQ.size), 10e3, 20e6)


def test_supply_gain_nan_fails():
    response = np.ones(SUPPLY_FREQ.size)
    response[5] = np.nan
    with pytest.raises(PostError, match="NaN"):
        post.supply_gain_db(SUPPLY_FREQ, response)


def test_vcmbuf_missing_supply_run_fails(tmp_path):
    _, _, ref = ramp()
    write_bench(tmp_path, ref)
    (tmp_path / "vcmbuf_supply.dat").unlink()
    with pytest.raises(PostError, match="missing"):
        post.vcmbuf(tmp_path)


def test_vcmbuf_stuck_ref_fails(tmp_path, capsys):
    write_bench(tmp_path, np.full(4001, 1.8))
    with pytest.raises(PostError, match="did not start"):
        post.vcmbuf(tmp_path)
    assert "startup_us" not in capsys.readouterr().out


def test_vcmbuf_missing_file_fails(tmp_path):
    _, _, ref = ramp()
    write_bench(tmp_path, ref)
    (tmp_path / "vcmbuf_z.dat").unlink()
    with pytest.raises(PostError, match="missing"):
        post.vcmbuf(tmp_path)


def test_vcmbuf_garbled_file_fails(tmp_path):
    _, _, ref = ramp()
    write_bench(tmp_path, ref)
    (tmp_path / "vcmbuf_start.dat").write_text("time v(vdd) v(ref)\n0 nonsense here\n1 2 3\n")
    with pytest.raises(PostError):
        post.vcmbuf(tmp_path)


def test_post_step_exits_non_zero_on_a_stuck_ref(tmp_path, monkeypatch):
    write_bench(tmp_path, np.zeros(4001))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["vcmbuf"]) == 1
