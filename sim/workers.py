"""Independent simulations of a bench side by side, each in a process of its own."""

import multiprocessing
import os
import re
import signal
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

# seconds between looks at the machine while a call waits for an idle core, and after a call starts,
# so that the new process is counted before the next look
POLL_S = 2.0


def runnable(text):
    """Tasks that are running or ready to run, from /proc/loadavg's fourth field (running/total); the
    task that reads the file is among them."""
    fields = text.split()
    if len(fields) < 4 or not re.fullmatch(r"\d+/\d+", fields[3]):
        raise ValueError(f"unreadable load line {text!r}")
    return int(fields[3].split("/")[0])


def idle_cores(read=lambda: Path("/proc/loadavg").read_text(), cores=None):
    """Cores that no other task wants at this moment: the cores that this process may use, less the
    runnable tasks other than the reader."""
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    return cores - (runnable(read()) - 1)


def side_by_side(calls, most=2, idle=None):
    """The results of independent calls, {name: (function, *args)}, under their names in the calls' order.

    Each call runs in a process of its own, at most `most` at once, started in the order given, so
    the longest should come first. The first call that raises fails the whole at once: the calls not
    started are dropped, and the running ones are stopped with the simulators they started. With most = 1
    the calls run here, in turn. Each call must work in a folder of its own.

    With idle, a function that returns the machine's idle cores (idle_cores), a call starts beside
    others only while a core is idle, and one call always runs: a bench that shares a full machine
    then runs its calls in turn and adds no processes to it (attempt 14 in the note on CI's CPU
    budget). Which calls share the machine changes no result.
    """
    if most < 1:
        raise ValueError(f"side_by_side needs at least one process, not {most}")
    if most == 1 or len(calls) <= 1:
        return {name: function(*args) for name, (function, *args) in calls.items()}
    queue = list(calls.items())
    futures, running = {}, set()
    pool = ProcessPoolExecutor(max_workers=min(most, len(calls)), mp_context=multiprocessing.get_context("fork"))
    try:
        while queue or running:
            if queue and (not running or (len(running) < most and (idle is None or idle() > 0))):
                name, (function, *args) = queue.pop(0)
                futures[name] = pool.submit(function, *args)
                running.add(futures[name])
                if idle is not None and queue:
                    wait(running, timeout=POLL_S, return_when=FIRST_COMPLETED)
            else:
                wait(running, timeout=POLL_S if idle is not None and queue else None, return_when=FIRST_COMPLETED)
            for future in [future for future in running if future.done()]:
                running.discard(future)
                future.result()
    except BaseException:
        stop(pool)
        raise
    pool.shutdown()
    return {name: futures[name].result() for name in calls}


def stop(pool):
    """Drop a pool's waiting calls and end its workers with every process that they started."""
    workers = [process.pid for process in list(getattr(pool, "_processes", {}).values())]
    doomed = [pid for worker in workers for pid in [worker, *descendants(worker)]]
    pool.shutdown(wait=False, cancel_futures=True)
    for pid in doomed:
        try:
            os.kill(pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass


def descendants(pid, proc=Path("/proc")):
    """Every process below pid, from the parents that /proc gives."""
    children = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        parent = int(stat[stat.rindex(")") + 2:].split()[1])
        children.setdefault(parent, []).append(int(entry.name))
    found, todo = [], [pid]
    while todo:
        for child in children.get(todo.pop(), []):
            found.append(child)
            todo.append(child)
    return found
