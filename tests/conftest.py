"""Test setup."""

import sys
from pathlib import Path

# Import the package from this checkout, whichever folder pytest starts in
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
