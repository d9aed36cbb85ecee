import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import cache, ngspice

# searches per session, fixed so that deck texts and cache keys do not depend on the machine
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
    """Parsed results in job order, where empty(number, result) counts one job's searches without a value."""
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


def tally(label, found, log=sys.stderr, nouns=("search", "searches")):
    counts = [result.transients for result in found]
    if counts:
        print(f"tiskew: {label}: {len(counts)} {nouns[1]}, {sum(counts) / len(counts):.2f} transients a {nouns[0]}, "
              f"worst {max(counts)}", file=log, flush=True)


class SharedKeyError(ValueError):
    pass


@dataclass
class Session:
    name: str
    items: list          # each read back by its key
    parts: list = None   # the items as the deck groups them, where it does


@dataclass(frozen=True)
class Entry:
    """One measurement of a session that is read as a whole."""
    key: str


def numbered(label, items, size=CHUNK):
    return [Session(f"{label}-{number:03d}", chunk) for number, chunk in enumerate(chunks(items, size))]


def _has_value(result):
    return getattr(result, "status", None) == "ok"


def sessions(batch, render, read, build, log=sys.stderr, valued=_has_value):
    """Every item's result by key, where render(session) gives a deck and read(item, measurement) one result."""
    # results are read back by key, so two items under one key would both get the last one's result
    keys = [item.key for session in batch for item in session.items]
    if len(set(keys)) != len(keys):
        shared = sorted({key for key in keys if keys.count(key) > 1})
        raise SharedKeyError(f"more than one search has the key {shared[0]}")

    deck_jobs = [Job(session.name, render(session), [item.key for item in session.items]) for session in batch]

    def empty(number, measured):
        return sum(1 for item in batch[number].items if not valued(read(item, measured[item.key])))

    found = {}
    for session, measured in zip(batch, run(deck_jobs, build, log, empty if valued else None)):
        for item in session.items:
            found[item.key] = read(item, measured[item.key])
    return found
