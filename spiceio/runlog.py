"""ngspice's batch log: the lines that void a run.

A line that says error, an aborted simulation, a time step too small, a singular matrix, a
missing vector or a failed analysis voids the run. A singular matrix met on the way to an
operating point that gmin stepping then reached is no failure; one that no stepping
resolved is (ngspice may print the warning on one line with other output: the warning is
dropped and the line kept only if something else in it is an error).
"""
import re

ERRLINE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|"
                     r"singular matrix|no such vector|doanalyses", re.I)
RESOLVED = re.compile(r"(?i)gmin stepping completed")
UNRESOLVED = re.compile(r"(?i)gmin stepping failed|source stepping failed|no convergence")
WARNING = re.compile(r"(?i)warning: singular matrix:?(\s*check node \S+)?")


def errors(text):
    """The lines of a log that void its run (empty: the run stands)."""
    bad = [ln.strip() for ln in text.splitlines() if ERRLINE.search(ln)]
    if RESOLVED.search(text) and not UNRESOLVED.search(text):
        bad = [ln for ln in bad if ERRLINE.search(WARNING.sub("", ln))]
    return bad
