"""Bench run folders."""

import os
from pathlib import Path


class NoRunFolder(Exception):
    """Neither a path nor SIGNOFF_DIR says where the run is."""


def run_path(given=None, name=""):
    """The path given, else the file name in the run folder that signoff sets in SIGNOFF_DIR."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / name
    raise NoRunFolder("give a path or set SIGNOFF_DIR")
