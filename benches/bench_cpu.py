"""A bench's CPU time"""

import resource


def cpu_seconds():
    """This process's CPU time and that of every child it has waited for (builds, simulations, flows)"""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
