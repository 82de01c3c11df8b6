"""Independent simulations of a bench side by side, each in a process of its own."""

import multiprocessing
from concurrent.futures import ProcessPoolExecutor


def side_by_side(calls, most=2):
    """The results of independent calls, {name: (function, *args)}, under their names in the calls' order.

    Each call runs in a process of its own, at most `most` at once, started in the order given, so
    the longest should come first; the first call that raises fails the whole once every call has
    ended. With most = 1 the calls run here, in turn. Each call must work in a folder of its own.
    """
    if most < 1:
        raise ValueError(f"side_by_side needs at least one process, not {most}")
    if most == 1 or len(calls) <= 1:
        return {name: function(*args) for name, (function, *args) in calls.items()}
    with ProcessPoolExecutor(max_workers=min(most, len(calls)),
                             mp_context=multiprocessing.get_context("fork")) as pool:
        futures = {name: pool.submit(function, *args) for name, (function, *args) in calls.items()}
    return {name: future.result() for name, future in futures.items()}
