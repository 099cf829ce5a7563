import os
import re
import subprocess

import pytest

from ratlaf import corners, spice

# one DVCC pair device (two fingers) at one bias; its current reads about 7 % high without the kit's settings
DECK = """* DVCC pair device, nfet_01v8_lvt W 8 L 2 in two fingers, at VGS = VDS = 0.6 V, tt
.include {header}
Vg g 0 0.6
Vd d 0 0.6
Xpair d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
.control
set num_threads=1
op
print @m.xpair.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
"""

SIGNOFF_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def drain_current(result):
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"(?m)^@m\.xpair\.\S+\[id\]\s*=\s*([-+0-9.eE]+)", result.stdout)
    assert match, result.stdout
    return float(match.group(1))


@pytest.fixture
def deck(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text(corners.header("tt"))
    path = tmp_path / "pair.sp"
    path.write_text(DECK.format(header=header))
    return path


def bare_environment(tmp_path):
    # no init folder and an empty home, so ngspice finds no .spiceinit anywhere
    env = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    env["HOME"] = str(tmp_path)
    return env


def test_runner_gives_the_answer_with_the_kit_settings(deck, tmp_path, monkeypatch):
    without = drain_current(subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                                           text=True, timeout=120, env=bare_environment(tmp_path)))

    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(SIGNOFF_INIT)
    env = bare_environment(tmp_path)
    env["SPICE_USERINIT_DIR"] = str(init)
    with_settings = drain_current(subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                                                 text=True, timeout=120, env=env))

    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("HOME", str(tmp_path))
    runner = drain_current(spice.run(deck, tmp_path, 120))

    assert with_settings == pytest.approx(12.04e-6, rel=0.02)
    assert without / with_settings - 1 > 0.03
    assert runner == pytest.approx(with_settings, rel=1e-9)


def test_environment_keeps_signoff_init_folder(tmp_path):
    env = spice.environment({"SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/bin"})
    assert env["SPICE_USERINIT_DIR"] == str(tmp_path)


@pytest.mark.parametrize("base", [{"PATH": "/bin"}, {"PATH": "/bin", "SPICE_USERINIT_DIR": ""}])
def test_environment_points_at_the_kit_settings(base):
    env = spice.environment(base)
    assert env["PATH"] == "/bin"
    text = (spice.init_folder() / ".spiceinit").read_text()
    assert env["SPICE_USERINIT_DIR"] == str(spice.init_folder())
    assert text.splitlines() == SIGNOFF_INIT.splitlines()
