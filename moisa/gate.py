import contextlib
import heapq
import itertools
import threading

from moisa import dco, fold, spice


class Gate:
    """spice.run with at most `count` ngspice runs at once, shared by every thread. Of the
    runs that wait, those of the lowest rank go first, in the order they came."""

    def __init__(self, count):
        self.folded = fold.Folded()
        self.free = count
        self.waiting = []
        self.order = itertools.count()
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def slot(self, rank=0):
        ticket = (rank, next(self.order))
        with self.condition:
            heapq.heappush(self.waiting, ticket)
            self.condition.wait_for(lambda: self.free > 0 and self.waiting[0] == ticket)
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()

    def __call__(self, deck, folder, name, outputs=(), rank=0):
        with self.slot(rank):
            return spice.run(deck, folder, name, outputs)

    def ranked(self, rank):
        return lambda deck, folder, name, outputs=(): self(deck, folder, name, outputs, rank)

    def settings(self, env, folder, settings, periods, settle, step_ps=None, rank=0):
        """dco.run_settings with the bank units folded."""
        with self.slot(rank):
            return self.folded.run(env, folder, "run", settings, lambda deck_env: dco.run_settings(
                deck_env, folder, settings, periods, settle, step_ps))

    def folded_run(self, env, folder, name, outputs, point, deck, rank=0):
        """One run of deck(env) for a held point, with the bank units folded."""
        return self.folded.run(env, folder, name, [point],
                               lambda deck_env: self(deck(deck_env), folder, name, outputs, rank))
