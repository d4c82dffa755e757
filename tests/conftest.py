"""zebsel test setup"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# make meas importable when pytest starts outside the project root
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
