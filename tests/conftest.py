import sys
from pathlib import Path

# Put the project root on the path so plain `pytest` finds the noscal7 package too.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
