"""ngspice as the project runs it outside signoff: with the kit's start-up settings that signoff uses."""

import atexit
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

# signoff's own .spiceinit for SKY130; without these lines the same deck gives other figures
# (the TA's gm about 8 % low, the filter's passband about 1 dB high)
KIT_SETTINGS = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

_init_folder = None


def init_folder():
    """A folder holding a .spiceinit with the kit's settings, made once for this process."""
    global _init_folder
    if _init_folder is None:
        folder = Path(tempfile.mkdtemp(prefix="ratlaf-spiceinit-"))
        (folder / ".spiceinit").write_text("\n".join(KIT_SETTINGS) + "\n")
        atexit.register(shutil.rmtree, folder, True)
        _init_folder = folder
    return _init_folder


def environment(base=None):
    """The environment of an ngspice run. Under signoff, SPICE_USERINIT_DIR already points at signoff's
    own settings and is kept; anywhere else it is pointed at the kit's settings."""
    env = dict(os.environ if base is None else base)
    if not env.get("SPICE_USERINIT_DIR"):
        env["SPICE_USERINIT_DIR"] = str(init_folder())
    return env


def run(deck, cwd, timeout):
    """ngspice -b on one deck in cwd; the CompletedProcess, its output as text."""
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True, text=True,
                          timeout=timeout, env=environment())
