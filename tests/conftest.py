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
ORDER = ("ELFF_MUX2", "ELFF_NAND2", "DDFF_ELM_NAND2", "INV_1", "TAP", "FILL1")


def draw(name):
    return generate(library.get(name))


class Drawn:
    """Each library cell placed and routed once for the session.

    Every cell is drawn in a process of its own at the first request, so the
    session waits for the longest cell and not for their sum.
    """

    def __init__(self):
        self.executor = None
        self.futures  = {}

    def __call__(self, name):
        if self.executor is None:
            names = sorted(library.CELLS, key=lambda cell: ORDER.index(cell) if cell in ORDER else len(ORDER))
            workers = min(len(names), pool.workers())
            self.executor = ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("spawn"))
            self.futures = {cell: self.executor.submit(draw, cell) for cell in names}
        if name not in self.futures:
            raise KeyError(f"no cell {name} in the library")
        return self.futures[name].result()

    def close(self):
        if self.executor is not None:
            self.executor.shutdown(cancel_futures=True)


@pytest.fixture(scope="session")
def drawn():
    cells = Drawn()
    yield cells
    cells.close()
