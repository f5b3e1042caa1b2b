"""One ngspice run of a deck in its own folder, for the tests that simulate a bench."""

import os
import re
import subprocess

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?mi)^\s*(error|fatal)\b", log), log
    return log


def logged(folder, deck):
    """A run as the benches are run: stdout and stderr both in the folder's run.log, which is returned."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck)
    with (folder / "run.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = (folder / "run.log").read_text()
    assert done.returncode == 0, text
    return text
