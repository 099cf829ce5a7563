"""ngspice as the project runs it outside signoff: with the kit's start-up settings that signoff uses."""

import os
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


def init_folder():
    """The folder holding a .spiceinit with the kit's settings, written when it is missing or differs."""
    folder = Path(tempfile.gettempdir()) / f"ratlaf-spiceinit-{os.getuid()}"
    folder.mkdir(mode=0o700, exist_ok=True)
    text = "\n".join(KIT_SETTINGS) + "\n"
    path = folder / ".spiceinit"
    if not path.exists() or path.read_text() != text:
        # worker processes may write it at once: each writes its own file and renames it into place
        scratch = folder / f".spiceinit.{os.getpid()}"
        scratch.write_text(text)
        os.replace(scratch, path)
    return folder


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
