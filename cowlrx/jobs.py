# ---------------------------------------------------------------------------
# jobs.py    dependent runs on a fixed pool of workers
# ---------------------------------------------------------------------------

import os
import resource
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

# Each worker holds one ngspice process of one thread.
WORKERS = 3
WORKERS_VARIABLE = "COWLRX_WORKERS"


def worker_count():
    """Workers from the environment, or WORKERS where it names none."""
    text = os.environ.get(WORKERS_VARIABLE, str(WORKERS))
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"{WORKERS_VARIABLE}={text!r} is no whole number") from None
    if count < 1:
        raise ValueError(f"{WORKERS_VARIABLE}={count}: at least one worker")
    return count


def run(jobs, workers=None):
    """Return value of each job by name; jobs holds (name, call, inputs).

    A job starts once every job named in its inputs has returned, and of
    the jobs ready at one time the first listed starts first. After a
    failure no further job starts, the running ones finish, and the failure
    of the first listed job that failed is raised.
    """
    workers = worker_count() if workers is None else workers
    if workers < 1:
        raise ValueError(f"{workers} workers")
    names = [name for name, _, _ in jobs]
    if len(set(names)) != len(names):
        raise ValueError("a job name is given twice")
    unknown = sorted({name for _, _, inputs in jobs for name in inputs} - set(names))
    if unknown:
        raise ValueError(f"no job named {', '.join(unknown)}")

    waiting = list(jobs)
    running, results, failures = {}, {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while True:
            for job in list(waiting):
                name, call, inputs = job
                if failures or len(running) == workers:
                    break
                if all(input_name in results for input_name in inputs):
                    waiting.remove(job)
                    running[pool.submit(call)] = name
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                try:
                    results[name] = future.result()
                except Exception as error:
                    failures[name] = error

    if failures:
        raise failures[min(failures, key=names.index)]
    if waiting:
        raise ValueError("jobs wait on each other: "
                         + ", ".join(name for name, _, _ in waiting))
    return results


def cpu_seconds():
    """User and system time of this process and every simulation that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
