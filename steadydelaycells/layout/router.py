"""A small maze router on the hs node grid: li1 and met1, mcon between them.

Nodes are half-site columns by half-track rows (grid.py). A net claims node squares, the edges between
neighbouring nodes and vias; a claim is legal only when it keeps the layer's spacing (square test) to
every shape of another net, so the result is correct by construction for li1/met1/mcon spacing.
Multi-terminal nets grow a tree: Dijkstra from the tree to the nearest unconnected terminal.
"""
import heapq
import itertools
import random

from ..rules import rules
from . import grid
from .shapes import Shape, box, gap, too_close

LI, M1 = 0, 1
SEED = 1   # the net orders tried after the first ones: the same layout every run
LAYER = {LI: "locali", M1: "metal1"}


class RouteError(RuntimeError):
    pass


class Router:
    def __init__(self, width, shapes, terminals, pins):
        self.r = rules()
        self.width = width
        self.nx = width // (self.r.li_x_pitch // 2)
        self.ny = self.r.row_h // (self.r.li_y_pitch // 2)
        self.base = list(shapes)
        self.terminals = terminals
        self.pins = set(pins)
        self.edge_li = self.r.edge_li

    # ---- geometry of claims
    def node_shape(self, layer, i, k, net):
        w = self.r.li_w
        return box(LAYER[layer], grid.node_x(i), grid.node_y(k), w, w, net)

    def edge_shape(self, layer, a, b, net):
        sa, sb = self.node_shape(layer, *a, net), self.node_shape(layer, *b, net)
        return Shape(LAYER[layer], min(sa.x0, sb.x0), min(sa.y0, sb.y0), max(sa.x1, sb.x1), max(sa.y1, sb.y1), net)

    def via_shapes(self, i, k, net):
        r = self.r
        x, y = grid.node_x(i), grid.node_y(k)
        return [box("mcon", x, y, r.mcon, r.mcon, net),
                box("locali", x, y, r.li_w, r.li_w, net),
                box("metal1", x, y, r.mcon + 2 * r.m1_mcon_enc2, r.mcon + 2 * r.m1_mcon_enc, net)]

    def _free(self, shape, net):
        space = {"locali": self.r.li_space, "metal1": self.r.m1_space, "mcon": self.r.mcon_space}[shape.layer]
        if shape.layer == "locali":
            if shape.x0 < self.edge_li or shape.x1 > self.width - self.edge_li:
                return False
        if shape.layer == "metal1" and (shape.x0 < 0 or shape.x1 > self.width):
            return False
        for o in self._near(shape, space):
            if shape.layer == "mcon":
                if too_close(shape, o, space):  # cuts keep their spacing whatever the net
                    return False
            elif o.net != net and too_close(shape, o, space):
                return False
        return True

    # x buckets of the shapes on each layer: the spacing test only looks at shapes that can be near
    BIN = 1000

    def _index(self, s):
        self.by_layer[s.layer].append(s)
        bins = self.bins[s.layer]
        for b in range(s.x0 // self.BIN, s.x1 // self.BIN + 1):
            bins.setdefault(b, []).append(s)

    def _near(self, shape, space):
        bins = self.bins[shape.layer]
        seen = set()
        for b in range((shape.x0 - space) // self.BIN, (shape.x1 + space) // self.BIN + 1):
            for o in bins.get(b, ()):
                if id(o) not in seen:
                    seen.add(id(o))
                    yield o

    # ---- search
    def route(self, order):
        self.by_layer = {"locali": [], "metal1": [], "mcon": []}
        self.bins = {k: {} for k in self.by_layer}
        for s in self.base:
            if s.layer in self.by_layer:
                self._index(s)
        self.added = []
        self.pin_nodes = {}
        self.pin_trees = {}
        for net in order:
            self._route_net(net)
        for net, (cands, tree) in self.pin_trees.items():   # late mode: find room once all nets are down
            self.pin_nodes[net] = [self._reserve_access(net, cands, tree)]
        self.fill_notches()
        return self.added

    def _add(self, shapes):
        for s in shapes:
            self._index(s)
            self.added.append(s)

    def _nodes_in(self, shape):
        out = []
        for i in range(1, self.nx):
            for k in range(1, self.ny):
                n = self.node_shape(LI, i, k, shape.net)
                if n.x0 >= shape.x0 and n.x1 <= shape.x1 and n.y0 >= shape.y0 and n.y1 <= shape.y1:
                    out.append((LI, i, k))
        return out

    def _route_net(self, net):
        groups = [set(self._nodes_in(t.shape)) for t in self.terminals if t.net == net]
        groups = [g for g in groups if g]
        pin_group = None
        if net in self.pins:
            pin_group = frozenset((LI, i, k) for i in range(1, self.nx) for k in range(3, self.ny - 2)
                                  if grid.is_pin_node(i, k))
            groups.append(pin_group)
        if len(groups) < 2:
            if net in self.pins and groups:
                self.pin_nodes[net] = None
            return
        tree = set(groups[0])
        pending = groups[1:]
        if pin_group is not None and groups[0] is pin_group:
            raise RouteError(f"net {net}: no terminal")
        # a pin group already touched by a terminal counts as connected
        pending = [g for g in pending if not (g & tree)]
        while pending:
            targets = {}
            for gi, g in enumerate(pending):
                for n in g:
                    targets[n] = gi
            path = self._dijkstra(tree, targets, net)
            if path is None:
                raise RouteError(f"net {net}: no path")
            self._commit(path, net)
            tree |= set(path)
            hit = targets[path[-1]]
            if pending[hit] is not pin_group:  # a terminal shape is connected whole; a pin only where hit
                tree |= pending[hit]
            pending.pop(hit)
            pending = [g for g in pending if not (g & tree)]
        if net in self.pins:
            cands = [n for n in tree if n[0] == LI and grid.is_pin_node(n[1], n[2])]
            if self.reserve_early:
                self.pin_nodes[net] = [self._reserve_access(net, cands, tree)]
            else:
                self.pin_trees[net] = (cands, tree)

    def _access_pads(self, net, n):
        """The met1 a block router may put on pin node n: the platform's via1 landing (M1M2_PR met1,
        either way round) centred on the mcon, which covers the mcon's own pad. Room for the mcon pad
        alone was not enough: inside a ring of the cell's met1 the router can neither leave on met1 nor
        stack a via1, and OpenROAD left met1 spacing violations at such pins of a dense block."""
        x, y = grid.node_x(n[1]), grid.node_y(n[2])
        w, h = self.r.via1_m1_w, self.r.via1_m1_h
        return [box("metal1", x, y, a, b, f"__access_{net}") for a, b in ((w, h), (h, w))]

    def _reserve_access(self, net, cands, tree):
        """Keep one pin position reachable from outside: the met1 pad that a block router lands on it
        (room for a via1 on the mcon, see _access_pads) is reserved, and no later met1 of any net (its own included: the LEF shows
        the cell's met1 as OBS) comes within spacing of it. Raises RouteError when every candidate is
        already covered, so that route_cell tries the net earlier."""
        def rank(n):
            return (abs(n[2] * 185 - 1480), n[1], n[2])
        def free(n):
            return next((k for k in self._access_pads(net, n) if self._free(k, k.net)), None)

        for n in sorted(cands, key=rank):
            keep = free(n)
            if keep:
                return self._keep(n, keep)
        # every position on the net is under met1: run a stub from the net to a pin position that is not
        targets = {(LI, i, k): 0 for i in range(1, self.nx) for k in range(3, self.ny - 2)
                   if grid.is_pin_node(i, k) and (LI, i, k) not in tree and free((LI, i, k))}
        path = self._dijkstra(tree, targets, net) if targets else None
        if path is not None:
            self._commit(path, net)
            keep = free(path[-1])
            if keep:
                return self._keep(path[-1], keep)
        raise RouteError(f"net {net}: no pin position left free of met1")

    def _keep(self, n, keep):
        bins = self.bins["metal1"]
        for b in range(keep.x0 // self.BIN, keep.x1 // self.BIN + 1):
            bins.setdefault(b, []).append(keep)
        return n

    def _neighbours(self, node):
        layer, i, k = node
        for di, dk in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ii, kk = i + di, k + dk
            # met1 runs horizontally only on its own tracks (odd rows, 0.37 apart)
            if layer == M1 and dk == 0 and k % 2 == 0:
                continue
            if 1 <= ii < self.nx and 1 <= kk < self.ny:
                yield (layer, ii, kk), 10 if layer == LI else (10 if dk == 0 else 15)
        yield (1 - layer, i, k), 25

    def _legal_step(self, a, b, net):
        if a[0] != b[0]:
            return all(self._free(s, net) for s in self.via_shapes(a[1], a[2], net))
        # the edge covers both node squares, so it touches what the path already holds
        return self._free(self.edge_shape(a[0], a[1:], b[1:], net), net)

    @staticmethod
    def _via_beside_path(u, prev, depth=8):
        """A via at u's node would sit one node (or one diagonal) away from a via that the path to u
        already holds: the two mcons would break mcon spacing, and _free cannot see it because the path
        is not yet committed."""
        p = u
        for _ in range(depth):
            q = prev.get(p)
            if q is None:
                return False
            if q[0] != p[0] and (p[1], p[2]) != (u[1], u[2]) and abs(p[1] - u[1]) <= 1 and abs(p[2] - u[2]) <= 1:
                return True
            p = q
        return False

    def _dijkstra(self, sources, targets, net):
        dist = {}
        prev = {}
        heap = []
        cnt = itertools.count()
        for s in sources:
            dist[s] = 0
            heapq.heappush(heap, (0, next(cnt), s))
        while heap:
            d, _, u = heapq.heappop(heap)
            if d > dist.get(u, 1 << 30):
                continue
            if u in targets and u not in sources:
                path = [u]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for v, c in self._neighbours(u):
                nd = d + c
                if nd < dist.get(v, 1 << 30) and self._legal_step(u, v, net) \
                        and not (u[0] != v[0] and self._via_beside_path(u, prev)):
                    dist[v] = nd
                    prev[v] = u
                    heapq.heappush(heap, (nd, next(cnt), v))
        return None

    def fill_notches(self):
        """Same-net shapes closer than the spacing rule but not touching leave a notch that DRC sees
        as a spacing error: fill the gap between them where the filler keeps clear of other nets."""
        fills = []
        for layer in ("locali", "metal1"):
            space = {"locali": self.r.li_space, "metal1": self.r.m1_space}[layer]
            shapes = self.by_layer[layer]
            for a_i, a in enumerate(shapes):
                for b in shapes[a_i + 1:]:
                    if a.net != b.net or a.net is None or not too_close(a, b, space):
                        continue
                    dx, dy = gap(a, b)
                    if dx <= 0 and dy <= 0:
                        continue
                    if dx <= 0:    # one above the other: bridge over their common x span
                        f = Shape(layer, max(a.x0, b.x0), min(a.y1, b.y1), min(a.x1, b.x1), max(a.y0, b.y0), a.net)
                    elif dy <= 0:  # side by side
                        f = Shape(layer, min(a.x1, b.x1), max(a.y0, b.y0), max(a.x0, b.x0), min(a.y1, b.y1), a.net)
                    else:          # diagonal: the box spanning both corners
                        f = Shape(layer, min(a.x1, b.x1), min(a.y1, b.y1), max(a.x0, b.x0), max(a.y0, b.y0), a.net)
                    if f.x1 - f.x0 <= 0 or f.y1 - f.y0 <= 0:
                        continue
                    if self._free(f, a.net):
                        fills.append(f)
        self._add(fills)

    def _commit(self, path, net):
        shapes = []
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                shapes += self.via_shapes(a[1], a[2], net)
            else:
                shapes.append(self.edge_shape(a[0], a[1:], b[1:], net))
        if len(path) == 1:
            shapes.append(self.node_shape(path[0][0], path[0][1], path[0][2], net))
        self._add(shapes)


def route_cell(width, shapes, terminals, pins, tries=200, seed=SEED):
    """Route every signal net; tries net orders until all nets route. Returns (shapes, pin_nodes)."""
    nets = []
    for t in terminals:
        if t.net not in nets:
            nets.append(t.net)
    rnd = random.Random(seed)
    # first order: nets with the widest spread first
    def spread(n):
        xs = [t.shape.x0 for t in terminals if t.net == n] + [t.shape.x1 for t in terminals if t.net == n]
        return max(xs) - min(xs)
    order = sorted(nets, key=spread, reverse=True)
    last = None
    for attempt in range(tries):
        router = Router(width, shapes, terminals, pins)
        # first half of the tries: each pin's access kept free as soon as its net is routed; then: found
        # (or reached by a stub) after every net is routed
        router.reserve_early = attempt < tries // 2
        try:
            added = router.route(order)
            return added, router.pin_nodes
        except RouteError as e:
            last = e
            failed = str(e).split()[1].rstrip(":")
            order = [failed] + [n for n in order if n != failed]
            if attempt % 5 == 4:
                rnd.shuffle(order)
    raise RouteError(f"routing failed after {tries} orders: {last}")
