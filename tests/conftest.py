# ==============================================================================
# conftest.py  Fixtures shared by the whole test session
# ==============================================================================

import multiprocessing
from concurrent.futures import ProcessPoolExecutor

import pytest

from muster.char import pool
from muster.circuits import library
from muster.layout.cell import generate

# cells started first where the drawing takes longest
ORDER    = ("ELFF_MUX2", "ELFF_NAND2", "DDFF_ELM_NAND2", "INV_1", "TAP", "FILL1")
SEARCHED = ("ELFF_MUX2", "ELFF_NAND2")    # also drawn by the order search alone


def draw(name):
    return generate(library.get(name))


def draw_by_search(name):
    """The cell as the order search alone draws it, without the exact placer."""
    return generate(library.get(name), exact=False)


class Drawn:
    """Each library cell placed and routed once for the session.

    Every cell is drawn in a process of its own at the first request, so the
    session waits for the longest cell and not for their sum. The cells of
    SEARCHED are drawn by the order search alone beside them.
    """

    def __init__(self):
        self.executor = None
        self.futures  = {}
        self.searched = {}

    def start(self):
        if self.executor is None:
            names = sorted(library.CELLS, key=lambda cell: ORDER.index(cell) if cell in ORDER else len(ORDER))
            workers = min(len(names) + len(SEARCHED), pool.workers())
            self.executor = ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("spawn"))
            self.searched = {cell: self.executor.submit(draw_by_search, cell) for cell in SEARCHED}
            self.futures = {cell: self.executor.submit(draw, cell) for cell in names}

    def __call__(self, name):
        self.start()
        if name not in self.futures:
            raise KeyError(f"no cell {name} in the library")
        return self.futures[name].result()

    def by_search(self, name):
        self.start()
        if name not in self.searched:
            raise KeyError(f"{name} is not drawn by the order search alone")
        return self.searched[name].result()

    def close(self):
        if self.executor is not None:
            self.executor.shutdown(cancel_futures=True)


@pytest.fixture(scope="session")
def drawn():
    cells = Drawn()
    yield cells
    cells.close()
