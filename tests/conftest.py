import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "layout"), str(ROOT / "rules"), str(ROOT / "block")]
