"""ngspice runs of the command benches."""

import os
import re
import subprocess
from pathlib import Path

# Start-up lines for a run outside sign-off, which otherwise provides its own through SPICE_USERINIT_DIR
INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# Log lines that void a run
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class SpiceError(Exception):
    """A run that failed or wrote an error into its log."""


def write_init(folder, osdi=None):
    """Write a .spiceinit into folder for runs outside sign-off, loading a compiled model if given."""
    lines = INIT + (f"osdi '{Path(osdi).resolve()}'\n" if osdi else "")
    (Path(folder) / ".spiceinit").write_text(lines)


def environment(name):
    """The value of a variable that sign-off sets for a command bench, or SpiceError if it is missing or empty."""
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set")
    return value


def check_environment():
    """Fail unless sign-off has given the start-up file that loads its options and the model."""
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise SpiceError("SPICE_USERINIT_DIR is not set, so ngspice would run without the sign-off start-up file")


class Run:
    """One ngspice process on a deck, writing its raw file and log beside it.

    A deck whose control section writes its own raw file names it as written, and ngspice then gets no -r: with -r
    naming the same file, ngspice 45 left no file at all after the batch run.
    """

    def __init__(self, deck, written=None):
        self.deck = Path(deck)
        self.raw = self.deck.parent / written if written else self.deck.with_suffix(".raw")
        self.log = self.deck.with_suffix(".log")
        self.raw.unlink(missing_ok=True)

        # Start
        raw_option = [] if written else ["-r", self.raw.name]
        with open(self.log, "w") as stream:
            try:
                self.process = subprocess.Popen(
                    ["ngspice", "-b", *raw_option, self.deck.name],
                    cwd=self.deck.parent, stdout=stream, stderr=subprocess.STDOUT,
                )
            except OSError as error:
                raise SpiceError(f"cannot run ngspice ({error})") from error

    def finish(self):
        """Wait for the run and return its raw file, or raise SpiceError."""
        if self.process.wait() != 0:
            raise SpiceError(f"ngspice failed on {self.deck.name} with exit status {self.process.returncode},"
                             f" see {self.log}")
        errors = [line for line in self.log.read_text().splitlines() if ERROR.search(line)]
        if errors:
            raise SpiceError(f"{self.deck.name}: {errors[0].strip()}")
        if not self.raw.is_file():
            raise SpiceError(f"{self.deck.name} wrote no {self.raw.name}")
        return self.raw

    def stop(self):
        """End the run if it is still going."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run(deck):
    """Run one deck to its end and return its raw file."""
    return Run(deck).finish()
