"""Independent simulations of a bench side by side, on the cores that the machine leaves idle."""

import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path


def machine_load():
    """The larger of the one-minute load average and the processes runnable now, leaving out this one.

    The average lags by a minute, so a bench that starts beside many others at once would see the
    machine idle; the count of runnable processes sees them at once.
    """
    text = Path("/proc/loadavg").read_text()
    try:
        fields = text.split()
        average, running = float(fields[0]), int(fields[3].split("/")[0])
    except (IndexError, ValueError):
        raise ValueError(f"/proc/loadavg reads {text.strip()!r}") from None
    return max(average, running - 1.0)


def free_cores(most, load=None, cores=None):
    """How many processes a bench may run at once: the cores that the machine's load leaves idle, from 1 to most.

    A bench alone on the machine gets most, and one that starts on a full machine runs its calls in turn.
    """
    load = machine_load() if load is None else load
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    if most < 1 or cores < 1 or not load >= 0:
        raise ValueError(f"no worker count for {most} at most, {cores} cores and a load of {load}")
    return max(1, min(most, int(cores - load)))


def side_by_side(calls, most=2, workers=None):
    """The results of independent calls, {name: (function, *args)}, under their names in the calls' order.

    Each call runs in a process of its own, at most workers at once (free_cores(most) unless given),
    started in the order given, so the longest should come first; the first call that raises fails
    the whole once every call has ended. With one worker the calls run here, in turn, and the first
    that raises fails the whole at once. Each call must work in a folder of its own.
    """
    workers = free_cores(most) if workers is None else workers
    if workers <= 1 or len(calls) <= 1:
        return {name: function(*args) for name, (function, *args) in calls.items()}
    with ProcessPoolExecutor(max_workers=min(workers, len(calls)),
                             mp_context=multiprocessing.get_context("fork")) as pool:
        futures = {name: pool.submit(function, *args) for name, (function, *args) in calls.items()}
    return {name: future.result() for name, future in futures.items()}
