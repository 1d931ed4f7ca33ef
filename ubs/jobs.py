"""Floor 1: the machine's cores, shared by every tool run of one process.

Every ngspice, KLayout, Magic and OpenROAD run goes through run(): at most cores() of them at once,
however many threads ask (cells build in threads, characterization runs its arcs in threads).
UBS_JOBS overrides the count (CI on 2 cores, or to leave cores free); the default is the cores this
process may use (os.sched_getaffinity, so `taskset -c 0,1` gives 2). UBS_PROFILE=FILE appends each run's CPU
seconds (user, system), its folder and command to FILE, through /usr/bin/time (make bench's breakdown).
"""
import os
import subprocess
import threading


def cores() -> int:
    wanted = os.environ.get("UBS_JOBS", "")
    if wanted:
        try:
            return max(1, int(wanted))
        except ValueError:
            raise ValueError(f"UBS_JOBS={wanted!r} is not a whole number of jobs") from None
    return max(1, len(os.sched_getaffinity(0)))


_SLOTS = threading.BoundedSemaphore(cores())


def run(cmd, **kwargs) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, **kwargs) once a core is free."""
    profile = os.environ.get("UBS_PROFILE")
    if profile:
        where = str(kwargs.get("cwd") or os.getcwd()).replace("%", "%%")
        cmd = ["/usr/bin/time", "-q", "-a", "-o", profile, "-f", f"%U\t%S\t{where}\t%C"] + list(cmd)
    with _SLOTS:
        return subprocess.run(cmd, **kwargs)
