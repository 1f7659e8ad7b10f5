# Loop bench on the tables of dldo_core

import sys
from pathlib import Path

# Take the package of the tree this bench lies in, which under a fault is signoff's copy
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apadrop import loopbench, runner, tables  # noqa: E402

try:
    sys.exit(loopbench.run_bench())
except (loopbench.BenchError, tables.TableError, runner.RunError) as error:
    print(f"loop bench: {error}", file=sys.stderr)
    sys.exit(1)
