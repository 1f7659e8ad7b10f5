# Loop bench on the tables of dldo_core

import resource
import sys
from pathlib import Path

# Take the package of the tree this bench lies in, which under a fault is signoff's copy
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apadrop import loopbench, runner, tables  # noqa: E402

try:
    status = loopbench.run_bench()
except (loopbench.BenchError, tables.TableError, runner.RunError) as error:
    print(f"loop bench: {error}", file=sys.stderr)
    sys.exit(1)

# Report the CPU time of the bench and every process it waited for, which .ci/times.py reads from this line
children, own = (resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF))
child_seconds, own_seconds = children.ru_utime + children.ru_stime, own.ru_utime + own.ru_stime
print(f"# core seconds: {child_seconds + own_seconds:.1f} ({child_seconds:.1f} in ngspice and the library build, "
      f"{own_seconds:.1f} in the bench)", file=sys.stderr)
sys.exit(status)
