"""benches.gcsim.CoreSlots: at most `count` holders at once across threads and processes, in the order asked."""

import multiprocessing
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gcsim  # noqa: E402


def _hold(folder, count, seconds, log):
    slots = gcsim.CoreSlots(count, folder)
    with slots.take():
        log.put(("in", time.monotonic()))
        time.sleep(seconds)
        log.put(("out", time.monotonic()))


def _most_at_once(events):
    now = most = 0
    for kind, _ in sorted(events, key=lambda e: (e[1], e[0] == "in")):
        now += 1 if kind == "in" else -1
        most = max(most, now)
    return most


def test_threads_share_the_count_in_order(tmp_path):
    slots = gcsim.CoreSlots(2, tmp_path)
    order, events, lock = [], [], threading.Lock()

    def job(k):
        time.sleep(0.05 * k)   # ask in the order 0, 1, 2, ...
        with slots.take():
            with lock:
                order.append(k)
                events.append(("in", time.monotonic()))
            time.sleep(0.3)
            with lock:
                events.append(("out", time.monotonic()))

    threads = [threading.Thread(target=job, args=(k,)) for k in range(6)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert _most_at_once(events) == 2
    assert order == list(range(6))


def test_processes_share_the_count(tmp_path):
    context = multiprocessing.get_context("fork")
    log = context.Queue()
    workers = [context.Process(target=_hold, args=(tmp_path, 3, 0.3, log)) for _ in range(7)]
    for w in workers:
        w.start()
    for w in workers:
        w.join(30)
        assert w.exitcode == 0
    events = [log.get(timeout=5) for _ in range(14)]
    assert _most_at_once(events) == 3


def test_a_dead_process_frees_its_core_and_its_ticket(tmp_path):
    context = multiprocessing.get_context("fork")
    log = context.Queue()
    holder = context.Process(target=_hold, args=(tmp_path, 1, 60, log))
    holder.start()
    assert log.get(timeout=10)[0] == "in"
    stale = tmp_path / "queue" / f"{0:020d}-{2 ** 22 + 12345}-1"   # a ticket whose process is gone
    stale.touch()
    holder.kill()
    holder.join()
    slots = gcsim.CoreSlots(1, tmp_path)
    began = time.monotonic()
    with slots.take() as waited:
        assert waited < 5
    assert time.monotonic() - began < 5
    assert not stale.exists()
