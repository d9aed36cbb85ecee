import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import cache, ngspice

# searches per session; fixed so that deck texts and cache keys do not depend on the machine
CHUNK = 8


@dataclass
class Job:
    label: str
    deck: str
    keys: list


def workers() -> int:
    text = os.environ.get("TISKEW_JOBS", "")
    if text:
        try:
            count = int(text)
        except ValueError:
            raise ValueError(f"TISKEW_JOBS is {text!r}, not a whole number") from None
        if count < 1:
            raise ValueError(f"TISKEW_JOBS is {text}, and must be at least 1")
        return count
    # the cores this process may use, which a container or taskset can hold below the machine's count
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def chunks(items, size=CHUNK):
    return [items[start:start + size] for start in range(0, len(items), size)]


STORED = ("fields", "notes", "void", "aborts")


def _from_cache(stored):
    """The measurements of a stored session, or None where an entry lacks a field, so that the session runs again."""
    if any(set(value) != set(STORED) for value in stored.values()):
        return None
    return {key: ngspice.Measurement(key, value["fields"], value["notes"], value["void"], aborts=value["aborts"])
            for key, value in stored.items()}


def _to_cache(found):
    return {key: {name: getattr(value, name) for name in STORED} for key, value in found.items()}


def run(jobs: list[Job], build: Path, log=sys.stderr, empty=None) -> list[dict]:
    """Every job's parsed results, in order. A failed session stops the stage, and its folder keeps the log.
    empty(number, result) counts the searches of job number that gave no value, for the progress line."""
    build = Path(build)
    store = cache.Cache(build / "cache")
    executable = ngspice.executable()
    keyed = []
    for job in jobs:
        folder = build / "runs" / job.label
        folder.mkdir(parents=True, exist_ok=True)
        keyed.append((job, folder, cache.deck_key(job.deck, folder, executable, ngspice.COMMAND)))

    def one(entry):
        job, folder, key = entry
        stored = store.get(key)
        if stored is not None and set(stored) == set(job.keys):
            found = _from_cache(stored)
            if found is not None:
                return found, True
        found = ngspice.run(job.deck, folder, job.keys)
        store.put(key, _to_cache(found))
        return found, False

    started = time.monotonic()
    results = [None] * len(keyed)
    hits = missing = 0
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        waiting = {pool.submit(one, entry): number for number, entry in enumerate(keyed)}
        for done, future in enumerate(as_completed(waiting), 1):
            number = waiting[future]
            results[number] = future.result()
            hits += results[number][1]
            parts = [f"{done} of {len(jobs)} sessions done", f"{hits} from the cache"]
            if empty is not None:
                missing += empty(number, results[number][0])
                parts.append(f"{missing} searches without a value")
            print(f"tiskew: {', '.join(parts)}, {time.monotonic() - started:.0f} s", file=log, flush=True)
    return [found for found, _ in results]
