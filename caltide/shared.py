"""One ngspice run for a deck that several benches of one sign-off run ask for alike.

signoff runs the corners' benches side by side, and some of their decks are the same simulation: the model bench's
whole-macro points at its trimmed code are points of the clock bench when both trim to the same code, the supply
bench's point at 3.3 V and 27 C is the clock bench's first point at code 64, and the model_drift bench repeats the
model bench's block runs at tt. A deck is keyed by its text with each included file's text in place of its path and
comment lines left out, so two decks share a key only where ngspice is handed the same circuit, models, options and
analyses. The first bench to ask runs the deck while it holds a lock on the key; any other waits for it and takes a
copy of its files. The store lies in the run's own folder, which signoff empties at the start of every run, so
nothing passes from one run to the next.
"""

import fcntl
import hashlib
import json
import pathlib
import re
import shutil

INCLUDE = re.compile(r'(?i)^\s*\.include\s+"?([^"\s]+)"?\s*$')


def circuit_text(path, seen=()):
    """The deck's lines without comments, each .include line replaced by the text of the file it names."""
    path = pathlib.Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        if line.lstrip().startswith("*"):
            continue
        found = INCLUDE.match(line)
        if found:
            included = pathlib.Path(found[1])
            if not included.is_absolute():
                included = path.parent / included
            lines.append(circuit_text(included, (*seen, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def store_of(folder):
    """The store of the run that a bench's folder (build/signoff/NAME/spec/BENCH/CORNER) lies in."""
    return pathlib.Path(folder).resolve().parent.parent / "shared_runs"


def run_once(store, deck, folder, names, run):
    """run() simulates deck in folder and returns a JSON value (such as its exit status and CPU seconds).

    Unless the same circuit was run already in this store, run() is called, and then the files of names that it
    left in folder are kept with its value. Otherwise those files are copied into folder and the kept value is
    returned, so a failed run fails its copies alike.
    """
    store = pathlib.Path(store)
    store.mkdir(parents=True, exist_ok=True)
    key = hashlib.sha256(circuit_text(deck).encode()).hexdigest()
    kept = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "value.json").exists():
            value = json.loads((kept / "value.json").read_text())
            for name in value["files"]:
                shutil.copyfile(kept / name, pathlib.Path(folder) / name)
            return value["value"]
        value = run()
        partial = store / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        files = [name for name in names if (pathlib.Path(folder) / name).exists()]
        for name in files:
            shutil.copyfile(pathlib.Path(folder) / name, partial / name)
        (partial / "value.json").write_text(json.dumps({"value": value, "files": files, "first": str(folder)}))
        partial.rename(kept)
        return value
