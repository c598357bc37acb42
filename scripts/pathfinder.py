# Cell track router

import heapq
import math

# drp272 routing tracks, in um
ROWS = [0.17, 0.495, 0.93, 1.34, 1.745, 2.2, 2.55]
TOP = len(ROWS) - 1
NO_VIA_ROWS = (1,)

# step costs
MET1_ACROSS = 1.5
MET1_UP = 1
MET2_ACROSS = 6
MET2_UP = 8
VIA_COST = 6

# congestion schedule
PRESSURE_START = 0.5
PRESSURE_GROWTH = 1.3
PRESSURE_LIMIT = 50
HISTORY_STEP = 0.5
REPORT_EVERY = 10


class RoutingError(Exception):
    pass


class Router:
    """Negotiated congestion router on a grid of half-site columns and track rows.

    A node is (layer, column, row). nets lists (name, terminals), and a terminal is a
    (column, row) met1 contact. fixed maps the nodes that drawn wiring already holds to
    their net, and a net starts from its own fixed nodes when it has any.
    """

    def __init__(self, nets, fixed, rng, columns, met2=True):
        self.nets = nets
        self.fixed = fixed
        self.rng = rng
        self.columns = columns
        self.met2 = met2
        self.history = {}
        self.owners = {}
        self.routes = {}

    # Columns are 0.23 um apart, less than a met1 width and space, so a node also
    # counts the nets in the columns either side of it.
    def neighbours(self, node):
        layer, column, row = node
        return [(layer, column + offset, row) for offset in (-1, 0, 1)]

    def cost(self, node, name, pressure):
        crowd = 0
        for near in self.neighbours(node):
            for owner in self.owners.get(near, ()):
                if owner != name:
                    crowd += 1
            held = self.fixed.get(near)
            if held is not None and held != name:
                return None
        return (1 + self.history.get(node, 0)) * (1 + pressure * crowd)

    def steps(self, node):
        layer, column, row = node
        if layer == "met2":
            across, up = MET2_ACROSS, MET2_UP
        else:
            across, up = MET1_ACROSS, MET1_UP
        moves = [((layer, column + 1, row), across), ((layer, column - 1, row), across),
                 ((layer, column, row + 1), up), ((layer, column, row - 1), up)]
        if self.met2 and row not in NO_VIA_ROWS:
            other = "met2" if layer == "met1" else "met1"
            moves.append(((other, column, row), VIA_COST))

        # keep inside the cell and met1 off the rail rows
        for step, weight in moves:
            step_layer, step_column, step_row = step
            if not 0 <= step_row <= TOP or not 1 <= step_column <= self.columns - 2:
                continue
            if step_layer == "met1" and step_row in (0, TOP):
                continue
            yield step, weight

    def search(self, name, tree, goal, pressure):
        distance = {}
        previous = {}
        queue = []
        for node in tree:
            distance[node] = 0
            heapq.heappush(queue, (0, node))

        # expand the cheapest node until the goal comes off the queue
        found = None
        while queue:
            spent, node = heapq.heappop(queue)
            if spent > distance.get(node, math.inf):
                continue
            if node == goal:
                found = node
                break
            for step, weight in self.steps(node):
                price = self.cost(step, name, pressure)
                if price is None:
                    continue

                # A step may land beside its own tree only next to the node it
                # leaves, or the net would fold back along itself.
                layer, column, row = step
                left = (layer, column - 1, row)
                right = (layer, column + 1, row)
                if (left != node and left in tree) or (right != node and right in tree):
                    continue

                total = spent + weight * price
                if total < distance.get(step, math.inf):
                    distance[step] = total
                    previous[step] = node
                    heapq.heappush(queue, (total, step))
        if found is None:
            raise RoutingError(f"{name} has no path to column {goal[1]}, row {goal[2]}")

        # walk back to the tree
        path = [found]
        while path[-1] in previous:
            path.append(previous[path[-1]])
        path.reverse()
        return path

    def route_net(self, name, terminals, pressure):
        tree = {node for node, net in self.fixed.items() if net == name}
        segments = []
        contacts = []
        pending = list(terminals)

        # seed an unwired net at its first terminal
        if not tree:
            column, row = pending.pop(0)
            tree.add(("met1", column, row))
            contacts.append((column, row))

        # join each remaining terminal to the tree
        for column, row in pending:
            path = self.search(name, tree, ("met1", column, row), pressure)
            tree.update(path)
            segments.append(path)
            contacts.append((column, row))

        nodes = {node for node in tree if self.fixed.get(node) != name}
        return nodes, segments, contacts

    def conflicts(self):
        shared = set()
        for node, names in self.owners.items():
            if not names:
                continue
            near = set()
            for other in self.neighbours(node):
                near |= self.owners.get(other, set())
            if len(near) > 1:
                shared.add(node)
        return shared

    def run(self, iterations):
        pressure = PRESSURE_START
        for iteration in range(iterations):

            # rip up and reroute every net in a shuffled order
            order = list(self.nets)
            self.rng.shuffle(order)
            for name, terminals in order:
                if name in self.routes:
                    for node in self.routes[name][0]:
                        self.owners[node].discard(name)
                route = self.route_net(name, terminals, pressure)
                self.routes[name] = route
                for node in route[0]:
                    self.owners.setdefault(node, set()).add(name)

            # stop when no node is shared, else raise its cost
            shared = self.conflicts()
            if not shared:
                return iteration + 1
            for node in shared:
                self.history[node] = self.history.get(node, 0) + HISTORY_STEP
            pressure = min(pressure * PRESSURE_GROWTH, PRESSURE_LIMIT)
            if iteration % REPORT_EVERY == 0:
                print(f"iteration {iteration + 1}: {len(shared)} nodes shared", flush=True)
        raise RoutingError(f"no convergence in {iterations} iterations, "
                           f"{len(shared)} nodes still shared")

    def draw(self, name, wire, via):
        """Hand one routed net to wire(layer, net, points, width) and via(net, column, y, along, cut)."""
        _, segments, contacts = self.routes[name]

        # place met1 contacts at the terminals
        for column, row in contacts:
            via(name, column, ROWS[row], "x")

        # draw one wire per layer run and a via at each change
        for path in segments:
            run = [path[0]]
            for a, b in zip(path, path[1:]):
                if a[0] == b[0]:
                    run.append(b)
                    continue
                if len(run) > 1:
                    wire(*self.polyline(name, run))
                via(name, a[1], ROWS[a[2]], "x", "via")
                run = [b]
            if len(run) > 1:
                wire(*self.polyline(name, run))

    def polyline(self, name, run):
        layer = run[0][0]
        raw = [(column, ROWS[row]) for _, column, row in run]

        # drop the points in the middle of a straight stretch
        points = [raw[0]]
        for i in range(1, len(raw) - 1):
            a, b, c = points[-1], raw[i], raw[i + 1]
            if a[0] == b[0] == c[0] or a[1] == b[1] == c[1]:
                continue
            points.append(b)
        points.append(raw[-1])

        # use narrow wires on the rail rows
        if any(row in (0, TOP) for _, _, row in run):
            width = 0.14
        elif layer == "met1":
            width = 0.23
        else:
            width = 0.26
        return layer, name, points, width

    def picture(self):
        """Lines of a text map of both layers, fixed wiring in lower case and shared nodes as #."""
        lines = []
        for layer in ("met1", "met2"):
            lines.append(layer)
            for row in range(TOP, -1, -1):
                marks = ""
                for column in range(self.columns):
                    node = (layer, column, row)
                    names = self.owners.get(node) or set()
                    if node in self.fixed:
                        marks += self.fixed[node][0].lower()
                    elif len(names) > 1:
                        marks += "#"
                    elif names:
                        marks += next(iter(names))[0]
                    else:
                        marks += "."
                lines.append(f"{ROWS[row]:5} {marks}")
        return lines
