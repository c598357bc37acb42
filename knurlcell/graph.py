# Constraint graphs

from __future__ import annotations

from collections import deque
from dataclasses import dataclass


class InfeasibleError(ValueError):
    """A positive cycle or a fixed position that the rules cannot reach."""

    def __init__(self, message: str, reasons: list[str]):
        super().__init__(message)
        self.reasons = reasons


@dataclass(frozen=True)
class Edge:
    source: int
    target: int
    distance: int
    why: str


class Graph:
    """Difference constraints x[target] - x[source] >= distance on one axis."""

    def __init__(self, name: str):
        self.name = name
        self.names: list[str] = []
        self.index: dict[str, int] = {}
        self.edges: list[Edge] = []
        self.outgoing: list[list[int]] = []
        self.incoming: list[list[int]] = []

    def node(self, name: str) -> int:
        if name not in self.index:
            self.index[name] = len(self.names)
            self.names.append(name)
            self.outgoing.append([])
            self.incoming.append([])
        return self.index[name]

    def edge(self, source: int, target: int, distance: int, why: str) -> None:
        number = len(self.edges)
        self.edges.append(Edge(source, target, distance, why))
        self.outgoing[source].append(number)
        self.incoming[target].append(number)

    def equal(self, source: int, target: int, distance: int, why: str) -> None:
        self.edge(source, target, distance, why)
        self.edge(target, source, -distance, why)

    def __len__(self) -> int:
        return len(self.names)

    # longest paths
    def longest(self, origin: int, reverse: bool = False) -> list[int | None]:
        """Longest path from origin (Bellman-Ford, queue form); None where origin reaches nowhere.

        With reverse, paths run against the edges, so the result at v is the longest
        path from v to origin.
        """
        count = len(self.names)
        best: list[int | None] = [None] * count
        parent: list[int | None] = [None] * count
        passes = [0] * count
        best[origin] = 0
        queue = deque([origin])
        waiting = [False] * count
        waiting[origin] = True
        while queue:
            node = queue.popleft()
            waiting[node] = False
            for number in (self.incoming[node] if reverse else self.outgoing[node]):
                edge = self.edges[number]
                other = edge.source if reverse else edge.target
                value = best[node] + edge.distance
                if best[other] is None or value > best[other]:
                    best[other] = value
                    parent[other] = number
                    passes[other] += 1
                    if passes[other] >= count:
                        raise self.cycle(other, parent, reverse)
                    if not waiting[other]:
                        waiting[other] = True
                        queue.append(other)
        return best

    def cycle(self, start: int, parent: list[int | None], reverse: bool) -> InfeasibleError:
        # walk back far enough to stand on the cycle, then once round it
        node = start
        for _ in range(len(self.names)):
            edge = self.edges[parent[node]]
            node = edge.target if reverse else edge.source
        first, reasons, seen = node, [], set()
        while True:
            edge = self.edges[parent[node]]
            if parent[node] in seen:
                break
            seen.add(parent[node])
            reasons.append(f"{self.names[edge.source]} -> {self.names[edge.target]} "
                           f">= {edge.distance / 1000:g} um ({edge.why})")
            node = edge.target if reverse else edge.source
            if node == first:
                break
        reasons.reverse()
        total = sum(self.edges[number].distance for number in seen)
        return InfeasibleError(
            f"{self.name}: the rules form a positive cycle ({total / 1000:g} um) through "
            + "; ".join(reasons), reasons)


class Bounds:
    """Lowest and highest legal position of every node between two fixed ends.

    Fixing a node propagates through the graph at once, so every later choice sees it.
    """

    def __init__(self, graph: Graph, low_end: int, high_end: int, span: int):
        self.graph = graph
        lowest = graph.longest(low_end)
        to_top = graph.longest(high_end, reverse=True)
        if lowest[high_end] is not None and lowest[high_end] > span:
            raise InfeasibleError(
                f"{graph.name}: needs {lowest[high_end] / 1000:g} um, the span is {span / 1000:g} um",
                [])
        self.low = list(lowest)
        self.high = [span - value if value is not None else None for value in to_top]
        missing = [graph.names[node] for node in range(len(graph))
                   if self.low[node] is None or self.high[node] is None]
        if missing:
            raise InfeasibleError(f"{graph.name}: unbounded nodes {', '.join(missing[:5])}", [])
        for node in range(len(graph)):
            if self.low[node] > self.high[node]:
                raise InfeasibleError(
                    f"{graph.name}: {graph.names[node]} needs {self.low[node] / 1000:g} um "
                    f"and at most {self.high[node] / 1000:g} um", [])

    def fixed(self, node: int) -> bool:
        return self.low[node] == self.high[node]

    def fix(self, node: int, value: int, why: str) -> None:
        graph = self.graph
        if not self.low[node] <= value <= self.high[node]:
            raise InfeasibleError(
                f"{graph.name}: {why} puts {graph.names[node]} at {value / 1000:g} um, outside "
                f"{self.low[node] / 1000:g} to {self.high[node] / 1000:g} um", [why])
        self.low[node] = self.high[node] = value
        self._raise_lows(node, why)
        self._lower_highs(node, why)

    def _raise_lows(self, start: int, why: str) -> None:
        graph, queue = self.graph, deque([start])
        while queue:
            node = queue.popleft()
            for number in graph.outgoing[node]:
                edge = graph.edges[number]
                value = self.low[node] + edge.distance
                if value > self.low[edge.target]:
                    if value > self.high[edge.target]:
                        raise self._clash(edge.target, value, self.high[edge.target], edge, why)
                    self.low[edge.target] = value
                    queue.append(edge.target)

    def _lower_highs(self, start: int, why: str) -> None:
        graph, queue = self.graph, deque([start])
        while queue:
            node = queue.popleft()
            for number in graph.incoming[node]:
                edge = graph.edges[number]
                value = self.high[node] - edge.distance
                if value < self.high[edge.source]:
                    if value < self.low[edge.source]:
                        raise self._clash(edge.source, self.low[edge.source], value, edge, why)
                    self.high[edge.source] = value
                    queue.append(edge.source)

    def _clash(self, node: int, low: int, high: int, edge: Edge, why: str) -> InfeasibleError:
        name = self.graph.names[node]
        return InfeasibleError(
            f"{self.graph.name}: after {why}, {name} needs {low / 1000:g} um and at most "
            f"{high / 1000:g} um ({edge.why})", [why, edge.why])
