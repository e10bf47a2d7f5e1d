"""CPU time of a bench, printed when it ends"""

import atexit
import resource
import sys


def report():
    """Print the processor time of this process and every child it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"bench cpu: {total:.1f} s (this process and its children)", flush=True)


# Register once per process, although the module can be imported under two names
if not getattr(sys, "telduty_cost_registered", False):
    sys.telduty_cost_registered = True
    atexit.register(report)
