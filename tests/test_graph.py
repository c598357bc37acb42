# Constraint graph tests

import pytest

from knurlcell.graph import Bounds, Graph, InfeasibleError


def say(text: str):
    print(f"graph: {text}", flush=True)


def chain(names: str) -> tuple[Graph, dict[str, int]]:
    graph = Graph("test graph")
    return graph, {name: graph.node(name) for name in names.split()}


def line() -> tuple[Graph, dict[str, int]]:
    """left -> x -> y -> right with 2, 3 and 1 nm."""
    graph, node = chain("left x y right")
    graph.edge(node["left"], node["x"], 2, "left to x")
    graph.edge(node["x"], node["y"], 3, "x to y")
    graph.edge(node["y"], node["right"], 1, "y to right")
    return graph, node


# longest paths

def test_longest_path_takes_the_longer_branch():
    graph, node = chain("a b c")
    graph.edge(node["a"], node["b"], 3, "ab")
    graph.edge(node["b"], node["c"], 4, "bc")
    graph.edge(node["a"], node["c"], 5, "ac")
    assert graph.longest(node["a"]) == [0, 3, 7]
    say("a->b 3, b->c 4, a->c 5 puts c at 7")


def test_longest_path_in_either_edge_order():
    graph, node = chain("a b c")
    graph.edge(node["a"], node["c"], 5, "ac")
    graph.edge(node["b"], node["c"], 4, "bc")
    graph.edge(node["a"], node["b"], 3, "ab")
    assert graph.longest(node["a"]) == [0, 3, 7]
    say("the same chain with its edges added backwards")


def test_unreached_nodes_are_none():
    graph, node = chain("a b c")
    graph.edge(node["a"], node["b"], 3, "ab")
    assert graph.longest(node["a"]) == [0, 3, None]
    assert graph.longest(node["b"]) == [None, 0, None]
    say("nodes the origin does not reach stay None")


def test_reverse_longest_path_runs_against_the_edges():
    graph, node = chain("a b c")
    graph.edge(node["a"], node["b"], 3, "ab")
    graph.edge(node["b"], node["c"], 4, "bc")
    graph.edge(node["a"], node["c"], 5, "ac")
    assert graph.longest(node["c"], reverse=True) == [7, 4, 0]
    assert graph.longest(node["b"], reverse=True) == [3, 0, None]
    say("reverse paths to c: a 7, b 4")


def test_equal_holds_both_ways():
    graph, node = chain("a b c")
    graph.equal(node["a"], node["b"], 5, "same offset")
    graph.edge(node["b"], node["c"], 2, "bc")
    assert [edge.why for edge in graph.edges] == ["same offset", "same offset", "bc"]
    assert graph.longest(node["a"]) == [0, 5, 7]
    assert graph.longest(node["b"]) == [-5, 0, 2]
    assert len(graph) == 3
    say("equal() adds both edges, so b - a is exactly 5")


def test_zero_cycle_is_feasible():
    graph, node = chain("a b c")
    graph.edge(node["a"], node["b"], 3, "first rule")
    graph.edge(node["b"], node["c"], 2, "second rule")
    graph.edge(node["c"], node["a"], -5, "third rule")
    assert graph.longest(node["a"]) == [0, 3, 5]
    say("a cycle of length 0 solves")


CYCLE = [("a", "b", 3, "first rule"), ("b", "c", 2, "second rule"), ("c", "a", -4, "third rule")]


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_positive_cycle_names_every_edge(order):
    graph, node = chain("origin a b c")
    edges = CYCLE if order == "forward" else CYCLE[::-1]
    for source, target, distance, why in edges:
        graph.edge(node[source], node[target], distance, why)
    graph.edge(node["origin"], node["a"], 0, "way in")
    with pytest.raises(InfeasibleError) as caught:
        graph.longest(node["origin"])
    message, reasons = str(caught.value), caught.value.reasons
    assert message.startswith("test graph: the rules form a positive cycle (0.001 um) through "), message
    assert len(reasons) == 3, reasons
    for source, target, distance, why in CYCLE:
        text = f"{source} -> {target} >= {distance / 1000:g} um ({why})"
        assert text in reasons, f"{text} missing from {reasons}"
        assert text in message, f"{text} missing from {message}"
    assert "way in" not in message
    say(f"{order}: {message}")


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_positive_cycle_found_against_the_edges(order):
    graph, node = chain("a b c")
    edges = CYCLE if order == "forward" else CYCLE[::-1]
    for source, target, distance, why in edges:
        graph.edge(node[source], node[target], distance, why)
    with pytest.raises(InfeasibleError) as caught:
        graph.longest(node["a"], reverse=True)
    assert sorted(caught.value.reasons) == sorted(
        f"{source} -> {target} >= {distance / 1000:g} um ({why})" for source, target, distance, why in CYCLE)
    say(f"{order}, reverse: {len(caught.value.reasons)} edges named")


def test_self_loop_is_a_cycle():
    graph, node = chain("a b")
    graph.edge(node["a"], node["b"], 1, "ab")
    graph.edge(node["b"], node["b"], 1, "grows itself")
    with pytest.raises(InfeasibleError) as caught:
        graph.longest(node["a"])
    assert caught.value.reasons == ["b -> b >= 0.001 um (grows itself)"]
    say(str(caught.value))


# bounds between two ends

def test_bounds_of_a_line():
    graph, node = line()
    bounds = Bounds(graph, node["left"], node["right"], 10)
    assert bounds.low == [0, 2, 5, 6]
    assert bounds.high == [4, 6, 9, 10]
    assert not any(bounds.fixed(index) for index in range(4))
    say("lows 0 2 5 6 and highs 4 6 9 10 in a span of 10")


def test_fix_propagates_both_ways():
    graph, node = line()
    bounds = Bounds(graph, node["left"], node["right"], 10)
    bounds.fix(node["x"], 4, "pin")
    assert bounds.low == [0, 4, 7, 8]
    assert bounds.high == [2, 4, 9, 10]
    assert bounds.fixed(node["x"]) and not bounds.fixed(node["y"])
    bounds.fix(node["y"], 9, "row")
    assert bounds.low == [0, 4, 9, 10]
    assert bounds.high == [2, 4, 9, 10]
    say("x at 4 raises y to 7 and right to 8, and lowers left to 2")


@pytest.mark.parametrize("value", [2, 6])
def test_fix_at_either_bound(value):
    graph, node = line()
    bounds = Bounds(graph, node["left"], node["right"], 10)
    bounds.fix(node["x"], value, "pin")
    assert bounds.low[node["x"]] == bounds.high[node["x"]] == value
    say(f"x fixed at its bound {value}")


@pytest.mark.parametrize("value, words", [(1, "outside 0.002 to 0.006 um"), (7, "outside 0.002 to 0.006 um")])
def test_fix_outside_the_bounds_fails(value, words):
    graph, node = line()
    bounds = Bounds(graph, node["left"], node["right"], 10)
    with pytest.raises(InfeasibleError) as caught:
        bounds.fix(node["x"], value, "pin")
    message = str(caught.value)
    assert f"test graph: pin puts x at {value / 1000:g} um, {words}" in message, message
    assert caught.value.reasons == ["pin"]
    say(message)


def test_fix_clashes_forward_through_an_edge():
    # An edge added after the bounds were taken is the only way a fix inside them can clash.
    graph, node = line()
    bounds = Bounds(graph, node["left"], node["right"], 10)
    graph.edge(node["x"], node["y"], 8, "late rule")
    with pytest.raises(InfeasibleError) as caught:
        bounds.fix(node["x"], 2, "pin")
    message = str(caught.value)
    assert "test graph: after pin, y needs 0.01 um and at most 0.009 um (late rule)" in message, message
    assert caught.value.reasons == ["pin", "late rule"]
    say(message)


def test_fix_clashes_backward_through_an_edge():
    graph, node = line()
    bounds = Bounds(graph, node["left"], node["right"], 10)
    graph.edge(node["left"], node["y"], 8, "late rule")
    with pytest.raises(InfeasibleError) as caught:
        bounds.fix(node["y"], 7, "pin")
    message = str(caught.value)
    assert "test graph: after pin, left needs 0 um and at most -0.001 um (late rule)" in message, message
    assert caught.value.reasons == ["pin", "late rule"]
    say(message)


def test_span_just_long_enough():
    graph, node = line()
    bounds = Bounds(graph, node["left"], node["right"], 6)
    assert bounds.low == bounds.high == [0, 2, 5, 6]
    say("a span of exactly 6 fixes every node")


def test_span_too_small_fails():
    graph, node = line()
    with pytest.raises(InfeasibleError) as caught:
        Bounds(graph, node["left"], node["right"], 5)
    message = str(caught.value)
    assert message == "test graph: needs 0.006 um, the span is 0.005 um", message
    say(message)


def test_node_without_a_way_to_both_ends_fails():
    graph, node = line()
    loose = graph.node("loose")
    graph.edge(node["left"], loose, 1, "left to loose")
    with pytest.raises(InfeasibleError, match="test graph: unbounded nodes loose"):
        Bounds(graph, node["left"], node["right"], 10)
    say("a node with no path to the right end is refused")


def test_cycle_stops_the_bounds():
    graph, node = line()
    graph.edge(node["y"], node["x"], -2, "too tight")
    with pytest.raises(InfeasibleError) as caught:
        Bounds(graph, node["left"], node["right"], 10)
    assert sorted(caught.value.reasons) == ["x -> y >= 0.003 um (x to y)", "y -> x >= -0.002 um (too tight)"]
    say(str(caught.value))
