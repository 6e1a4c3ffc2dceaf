import queue
import shutil
import threading
from pathlib import Path

from numberbank.characterise.ngspice import CharacteriseError, Worker

WORKERS = 4


def run(jobs, folder, workers=WORKERS):
    """{name: result} of jobs, (name, function of a Worker), spread over a fixed number of run folders.

    Each job writes whole decks of its own, so its result does not hang on which folder ran it.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    pending = queue.Queue()
    for job in jobs:
        pending.put(job)
    results, failures, stop = {}, [], threading.Event()

    def serve(worker):
        while not stop.is_set():
            try:
                name, function = pending.get_nowait()
            except queue.Empty:
                return
            try:
                results[name] = function(worker)
            except CharacteriseError as error:
                failures.append(CharacteriseError(f"{' '.join(map(str, name)) if isinstance(name, tuple) else name}: {error}"))
                stop.set()
            except Exception as error:
                failures.append(error)
                stop.set()

    threads = [threading.Thread(target=serve, args=(Worker(folder / f"worker{k}"),)) for k in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    return results
