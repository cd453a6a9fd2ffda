"""The start-up benches of signoff: startup, powerup or idle, named by the one argument."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from tinsel.startup import main_signoff  # noqa: E402

if len(sys.argv) != 2:
    print("usage: benches/startup.py startup|powerup|idle, run by signoff", file=sys.stderr)
    sys.exit(2)
sys.exit(main_signoff(os.environ, sys.argv[1]))
