"""caltide.shared: decks of the same circuit are run once, and any difference in what ngspice reads is a new run."""

import concurrent.futures
import threading
import time

from caltide import shared


def write_point(folder, cells, title="* point", analysis="tran 0.2n 3u 0 1n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(f'{title}\n.include "{folder / "cells.spice"}"\n.control\n{analysis}\n.endc\n.end\n')
    return folder / "run.sp"


def simulate(folder, calls, value):
    def run():
        calls.append(folder.name)
        (folder / "out.txt").write_text(f"from {folder.name}\n")
        return value
    return run


def test_same_circuit_in_two_folders_runs_once(tmp_path):
    store, calls = tmp_path / "store", []
    first = write_point(tmp_path / "clock", "* cells of bench clock\nr1 a 0 1k\n")
    second = write_point(tmp_path / "model", "* cells of bench model\nr1 a 0 1k\n", title="* another title")
    assert shared.run_once(store, first, first.parent, ("out.txt", "missing.txt"), simulate(first.parent, calls, [0, 12.5])) == [0, 12.5]
    assert shared.run_once(store, second, second.parent, ("out.txt", "missing.txt"), simulate(second.parent, calls, [1, 0])) == [0, 12.5]
    assert calls == ["clock"]
    assert (second.parent / "out.txt").read_text() == "from clock\n"
    assert not (second.parent / "missing.txt").exists()


def test_a_changed_device_or_analysis_runs_again(tmp_path):
    store, calls = tmp_path / "store", []
    base = write_point(tmp_path / "a", "r1 a 0 1k\n")
    device = write_point(tmp_path / "b", "r1 a 0 1.1k\n")
    analysis = write_point(tmp_path / "c", "r1 a 0 1k\n", analysis="tran 0.2n 4.5u 0 1n")
    for deck in (base, device, analysis):
        shared.run_once(store, deck, deck.parent, ("out.txt",), simulate(deck.parent, calls, 0))
    assert calls == ["a", "b", "c"]


def test_a_second_asker_waits_for_the_first(tmp_path):
    store, calls, started = tmp_path / "store", [], threading.Event()
    decks = [write_point(tmp_path / name, "r1 a 0 1k\n") for name in ("first", "second")]

    def slow():
        started.set()
        time.sleep(0.3)
        return simulate(decks[0].parent, calls, 7)()

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        first = pool.submit(shared.run_once, store, decks[0], decks[0].parent, ("out.txt",), slow)
        started.wait()
        second = pool.submit(shared.run_once, store, decks[1], decks[1].parent, ("out.txt",),
                             simulate(decks[1].parent, calls, 8))
        assert (first.result(), second.result()) == (7, 7)
    assert calls == ["first"]


def test_store_lies_beside_the_benches_of_the_run(tmp_path):
    folder = tmp_path / "build/signoff/caltide/spec/clock/tt"
    assert shared.store_of(folder) == (tmp_path / "build/signoff/caltide/spec/shared_runs").resolve()
