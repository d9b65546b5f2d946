import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in ("model", "benches", "tools"):
    path = str(ROOT / folder)
    if path not in sys.path:
        sys.path.insert(0, path)
