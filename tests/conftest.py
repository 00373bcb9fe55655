"""Test set-up"""

import sys
from pathlib import Path

# Import the package from this checkout, wherever pytest starts.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
