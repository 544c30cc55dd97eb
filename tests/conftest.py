"""Test setup"""

import sys
from pathlib import Path

# Put the repository root on the path so that `model` imports
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
