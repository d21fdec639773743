"""Fixed-step bisection of timing constraints, many searches in lockstep."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    value: float | None
    passing: float
    failing: float
    reason: str = ""

    @property
    def found(self) -> bool:
        return self.value is not None


def bisect(
    judge: Callable[[list[int], list[float]], list[bool]],
    bounds: list[tuple[float, float]],
    steps: int,
) -> list[Outcome]:
    """Search each (failing, passing) interval for the least passing value.

    judge takes the indices of some searches and one trial value for each, and returns whether
    each passed. The passing side is the second bound of each pair. Both ends are tried first,
    so a search that fails at its passing end, or already passes at its failing end, has no
    value and says why.
    """
    if steps < 1:
        raise SearchError("a search needs at least one step")
    count = len(bounds)
    failing = [low for low, _ in bounds]
    passing = [high for _, high in bounds]

    everyone = list(range(count))
    ends = trial(judge, everyone + everyone, passing + failing)
    reasons = [""] * count
    for index in range(count):
        if not ends[index]:
            reasons[index] = f"fails even at {passing[index]:.4g}"
        elif ends[count + index]:
            reasons[index] = f"passes already at {failing[index]:.4g}, the range is too narrow"
    live = [index for index in range(count) if not reasons[index]]

    for _ in range(steps):
        if not live:
            break
        middles = [(failing[index] + passing[index]) / 2 for index in live]
        verdicts = trial(judge, live, middles)
        for index, middle, verdict in zip(live, middles, verdicts):
            if verdict:
                passing[index] = middle
            else:
                failing[index] = middle

    return [
        Outcome(None if reasons[index] else passing[index], passing[index], failing[index], reasons[index])
        for index in range(count)
    ]


def trial(judge, indices: list[int], values: list[float]) -> list[bool]:
    verdicts = list(judge(indices, values))
    if len(verdicts) != len(values):
        raise SearchError(f"the judge returned {len(verdicts)} verdicts for {len(values)} trials")
    return verdicts
