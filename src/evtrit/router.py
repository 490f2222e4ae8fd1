"""Our grid router: a multi-layer A* maze router with rule-aware (geometric) spacing checks.

Used inside cells (li1 + met1, met2 for the VMID track) and between rows of the macro
(met1 / met2 / met3 channel routing). A route is legal when every shape it adds keeps the
layer's spacing rule (rules.py) to every shape of another net already on that layer, and every
cut keeps its cut spacing to all other cuts; LVS of the routed result is the proof that it
connected what it should and shorted nothing.
"""
from __future__ import annotations

import heapq
import math
from dataclasses import dataclass, field

from .geom import Layout, Pieces, snap
from .rules import rule


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def dist(self, o: "Rect") -> float:
        dx = max(o.x0 - self.x1, self.x0 - o.x1, 0.0)
        dy = max(o.y0 - self.y1, self.y0 - o.y1, 0.0)
        return math.hypot(dx, dy)

    def overlaps(self, o: "Rect") -> bool:
        return self.x0 < o.x1 - 1e-9 and o.x0 < self.x1 - 1e-9 and self.y0 < o.y1 - 1e-9 and o.y0 < self.y1 - 1e-9

    def touches(self, o: "Rect") -> bool:
        return self.x0 <= o.x1 + 1e-9 and o.x0 <= self.x1 + 1e-9 and self.y0 <= o.y1 + 1e-9 and o.y0 <= self.y1 + 1e-9

    def grow(self, d: float) -> "Rect":
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)


def rect_c(cx: float, cy: float, w: float, h: float) -> Rect:
    return Rect(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)


@dataclass
class Metal:
    name: str          # kit layer name
    width: float       # wire width
    space: float       # same-layer spacing to other nets
    cost: float = 1.0  # cost per um
    horizontal: bool = True
    vertical: bool = True
    bend_cost: float = 0.3
    # preferred direction ("h" or "v", "" for none): a step the other way costs wrong_way x
    pref: str = ""
    wrong_way: float = 1.0


@dataclass
class Cut:
    name: str          # kit cut layer name
    lower: int         # index of lower metal
    size: float
    space: float
    # landing pads (w, h) on the lower and upper metal, centred on the cut
    pad_lo: tuple[float, float]
    pad_hi: tuple[float, float]
    cost: float = 1.0


def sky130_metals() -> list[Metal]:
    return [
        Metal("li1", rule("li.1"), rule("li.3"), cost=1.0),
        Metal("met1", rule("m1.1"), rule("m1.2"), cost=1.0),
        Metal("met2", rule("m2.1"), rule("m2.2"), cost=1.0),
        Metal("met3", rule("m3.1"), rule("m3.2"), cost=1.0),
        Metal("met4", rule("m4.1"), rule("m4.2"), cost=1.0),
    ]


def sky130_cuts() -> list[Cut]:
    ct, v1, v2 = rule("ct.1"), rule("via.1a"), rule("via2.1a")
    return [
        Cut("mcon", 0, ct, rule("ct.2"), (ct, ct), (ct + 2 * rule("m1.5"), ct + 2 * rule("m1.4")), cost=0.6),
        Cut("via", 1, v1, rule("via.2"), (v1 + 2 * rule("via.5a"), v1 + 2 * rule("via.4a")),
            (v1 + 2 * rule("m2.4"), v1 + 2 * rule("m2.5")), cost=0.8),
        Cut("via2", 2, v2, rule("via2.2"), (v2 + 2 * rule("via2.4"), v2 + 2 * rule("via2.4a")),
            (v2 + 2 * rule("m3.4"), v2 + 2 * rule("m3.4")), cost=1.0),
        Cut("via3", 3, rule("via3.1"), rule("via3.2"),
            (rule("via3.1") + 2 * rule("via3.5"), rule("via3.1") + 2 * rule("via3.4")),
            (rule("via3.1") + 2 * rule("m4.3"), rule("via3.1") + 2 * rule("m4.3")), cost=1.0),
    ]


@dataclass
class Shape:
    layer: str
    rect: Rect
    net: str


class RouteError(RuntimeError):
    pass


@dataclass
class Grid:
    xs: list[float]
    ys: list[float]

    def node_xy(self, i: int, j: int) -> tuple[float, float]:
        return self.xs[i], self.ys[j]


class Router:
    """Routes nets on a grid of points (xs x ys) over a stack of metals joined by cuts."""

    def __init__(self, grid: Grid, metals: list[Metal], cuts: list[Cut],
                 allowed: dict[int, list[tuple[int, int] | None]] | None = None,
                 bounds: Rect | None = None, tracks: dict | None = None,
                 only: dict[int, set] | None = None, h_weight: float = 0.9,
                 lanes: dict[int, tuple] | None = None):
        """``tracks`` (optional) puts layers on routing tracks: {layer index: (allowed x
        indices or None, allowed y indices or None)}; a node of that layer exists only on its
        tracks, and a step along the layer goes to the next track. ``only`` restricts a layer
        to an explicit set of (i, j) nodes (pin access points). ``h_weight`` scales the A*
        distance heuristic (above 1 trades optimality for speed). ``lanes`` keeps a layer's
        wires on a track grid: {layer index: (rows, cols)}: horizontal steps only along the
        rows (j in rows), vertical steps only along the columns (i in cols), and vias landing on
        that layer only on a row (a landing pad centred between two rows would crowd both);
        an optional third item {j: net} lets one net land vias on a further row (a supply
        track between two rows)."""
        self.grid = grid
        self.lanes = {k: (set(v[0]), set(v[1]), dict(v[2]) if len(v) > 2 else {})
                      for k, v in (lanes or {}).items()}
        self.h_weight = h_weight
        self.only = {k: set(v) for k, v in (only or {}).items()}
        self.tracks = {}
        for li, (ax, ay) in (tracks or {}).items():
            self.tracks[li] = (None if ax is None else sorted(set(ax)), None if ay is None else sorted(set(ay)),
                               None if ax is None else set(ax), None if ay is None else set(ay))
        self.metals = metals
        self.cuts = cuts
        self.shapes: list[Shape] = []      # fixed shapes and committed routes
        self.cut_shapes: list[Shape] = []
        self.bounds = bounds
        self.blocked: set[tuple[int, int, int]] = set()   # (layer, i, j) never usable
        self.layer_ok = {k: True for k in range(len(metals))}
        self.added: list[Shape] = []       # what the router drew
        self.added_cuts: list[Shape] = []
        self._buckets: dict[str, list[Shape]] = {}
        self._cbuckets: dict[str, list[Shape]] = {}
        self._bins: dict[tuple[str, int, int], list[Shape]] = {}
        self._cache: dict = {}
        self.penalty: dict = {}            # extra cost per node (congestion history), optional

    # -- fixed geometry ----------------------------------------------------------------
    BIN = 1.0

    def _bin_keys(self, layer: str, r: Rect):
        b = self.BIN
        for i in range(math.floor(r.x0 / b), math.floor(r.x1 / b) + 1):
            for j in range(math.floor(r.y0 / b), math.floor(r.y1 / b) + 1):
                yield (layer, i, j)

    def _near(self, layer: str, r: Rect, d: float):
        seen = set()
        for k in self._bin_keys(layer, r.grow(d)):
            for s in self._bins.get(k, ()):
                if id(s) not in seen:
                    seen.add(id(s))
                    yield s

    def _index(self, s: Shape) -> None:
        # huge shapes (rails) would fill many bins: clip them to the routing area
        r = s.rect
        if self.bounds is not None:
            r = Rect(max(r.x0, self.bounds.x0 - 2), max(r.y0, self.bounds.y0 - 2),
                     min(r.x1, self.bounds.x1 + 2), min(r.y1, self.bounds.y1 + 2))
        for k in self._bin_keys(s.layer, r):
            self._bins.setdefault(k, []).append(s)
        self._cache.clear()

    def add_shape(self, layer: str, r: Rect, net: str) -> Shape:
        s = Shape(layer, r, net)
        self.shapes.append(s)
        self._buckets.setdefault(layer, []).append(s)
        self._index(s)
        return s

    def remove_shape(self, s: Shape) -> None:
        """Take a fixed shape out again (a keep-out that is not drawn)."""
        self.shapes = [o for o in self.shapes if o is not s]
        self._buckets[s.layer] = [o for o in self._buckets.get(s.layer, []) if o is not s]
        for k, v in self._bins.items():
            if k[0] == s.layer and any(o is s for o in v):
                self._bins[k] = [o for o in v if o is not s]
        self._cache.clear()

    def add_cut(self, layer: str, r: Rect, net: str) -> None:
        s = Shape(layer, r, net)
        self.cut_shapes.append(s)
        self._cbuckets.setdefault(layer, []).append(s)
        self._index(s)

    def block(self, layer: int, i: int, j: int) -> None:
        self.blocked.add((layer, i, j))

    # -- legality ---------------------------------------------------------------------------
    def _metal_ok(self, li: int, r: Rect, net: str) -> bool:
        m = self.metals[li]
        if self.bounds is not None and not (r.x0 >= self.bounds.x0 - 1e-9 and r.x1 <= self.bounds.x1 + 1e-9
                                            and r.y0 >= self.bounds.y0 - 1e-9 and r.y1 <= self.bounds.y1 + 1e-9):
            return False
        for s in self._near(m.name, r, m.space):
            if s.net != net and s.rect.dist(r) < m.space - 1e-9:
                return False
        return True

    def _cut_ok(self, ci: int, r: Rect, net: str) -> bool:
        c = self.cuts[ci]
        for s in self._near(c.name, r, c.space):
            if s.rect.overlaps(r) and s.net == net:
                continue
            if s.rect.dist(r) < c.space - 1e-9:
                return False
        return True

    def _seg_rect(self, li: int, a: tuple[float, float], b: tuple[float, float]) -> Rect:
        w = self.metals[li].width / 2
        return Rect(min(a[0], b[0]) - w, min(a[1], b[1]) - w, max(a[0], b[0]) + w, max(a[1], b[1]) + w)

    def _via_rects(self, ci: int, x: float, y: float):
        c = self.cuts[ci]
        return (rect_c(x, y, c.size, c.size), rect_c(x, y, *c.pad_lo), rect_c(x, y, *c.pad_hi))

    def _allowed(self, li: int, i: int, j: int) -> bool:
        """Whether layer li has a node at (i, j) (its tracks and access points)."""
        if li in self.only:
            return (i, j) in self.only[li]
        t = self.tracks.get(li)
        if t is None:
            return True
        return (t[2] is None or i in t[2]) and (t[3] is None or j in t[3])

    def _step(self, li: int, i: int, j: int, di: int, dj: int):
        """The next node of layer li from (i, j) in direction (di, dj), on its tracks."""
        t = self.tracks.get(li)
        if t is None:
            return i + di, j + dj
        import bisect
        if di:
            ax = t[0]
            if ax is None:
                return i + di, j
            k = bisect.bisect_right(ax, i) if di > 0 else bisect.bisect_left(ax, i) - 1
            return (ax[k], j) if 0 <= k < len(ax) else (-1, j)
        ay = t[1]
        if ay is None:
            return i, j + dj
        k = bisect.bisect_right(ay, j) if dj > 0 else bisect.bisect_left(ay, j) - 1
        return (i, ay[k]) if 0 <= k < len(ay) else (i, -1)

    def _node_ok(self, li: int, i: int, j: int, net: str) -> bool:
        if not self._allowed(li, i, j):
            return False
        if (li, i, j) in self.blocked or not self.layer_ok.get(li, False):
            return False
        x, y = self.grid.node_xy(i, j)
        return self._metal_ok(li, self._seg_rect(li, (x, y), (x, y)), net)

    def _via_ok(self, ci: int, i: int, j: int, net: str) -> bool:
        c = self.cuts[ci]
        x, y = self.grid.node_xy(i, j)
        cut, lo, hi = self._via_rects(ci, x, y)
        if (c.lower, i, j) in self.blocked or (c.lower + 1, i, j) in self.blocked:
            return False
        if not (self._allowed(c.lower, i, j) and self._allowed(c.lower + 1, i, j)):
            return False
        if any(j not in self.lanes[k][0] and self.lanes[k][2].get(j) != net
               for k in (c.lower, c.lower + 1) if k in self.lanes):
            return False
        return (self._cut_ok(ci, cut, net) and self._metal_ok(c.lower, lo, net)
                and self._metal_ok(c.lower + 1, hi, net))

    # -- terminals ------------------------------------------------------------------------
    def nodes_in(self, li: int, r: Rect) -> list[tuple[int, int, int]]:
        """Grid nodes on metal ``li`` whose wire square lies inside rectangle r."""
        w = self.metals[li].width / 2
        out = []
        for i, x in enumerate(self.grid.xs):
            if x - w < r.x0 - 1e-9 or x + w > r.x1 + 1e-9:
                continue
            for j, y in enumerate(self.grid.ys):
                if y - w >= r.y0 - 1e-9 and y + w <= r.y1 + 1e-9:
                    out.append((li, i, j))
        return out

    # -- search -----------------------------------------------------------------------------
    def _neighbours(self, node, net):
        key = (node, net)
        hit = self._cache.get(key)
        if hit is None:
            hit = self._cache[key] = list(self._neighbours_raw(node, net))
        return hit

    def _neighbours_raw(self, node, net):
        li, i, j = node
        m = self.metals[li]
        xs, ys = self.grid.xs, self.grid.ys
        steps = []
        lane = self.lanes.get(li)
        if m.horizontal and (lane is None or j in lane[0]):
            steps += [self._step(li, i, j, -1, 0), self._step(li, i, j, 1, 0)]
        if m.vertical and (lane is None or i in lane[1]):
            steps += [self._step(li, i, j, 0, -1), self._step(li, i, j, 0, 1)]
        for (a, b) in steps:
            if 0 <= a < len(xs) and 0 <= b < len(ys) and (li, a, b) not in self.blocked \
                    and (li not in self.only or (a, b) in self.only[li]):
                p, q = (xs[i], ys[j]), (xs[a], ys[b])
                r = self._seg_rect(li, p, q)
                if self._metal_ok(li, r, net):
                    d = abs(p[0] - q[0]) + abs(p[1] - q[1])
                    if m.pref and (m.pref == "h") != (b == j):
                        d *= m.wrong_way
                    yield (li, a, b), d * m.cost, (a - i, b - j), ((m.name, r),)
        x, y = xs[i], ys[j]
        for ci, c in enumerate(self.cuts):
            up = c.lower == li and self.layer_ok.get(li + 1)
            dn = c.lower + 1 == li and self.layer_ok.get(li - 1)
            if (up or dn) and self._via_ok(ci, i, j, net):
                _, lo, hi = self._via_rects(ci, x, y)
                adds = ((self.metals[c.lower].name, lo), (self.metals[c.lower + 1].name, hi))
                yield ((li + 1) if up else (li - 1), i, j), c.cost, ci, adds

    def _cut_near_path(self, node, ci, prev, back: int = 8) -> bool:
        """Whether a cut at node would sit closer than its spacing to a cut of the same kind
        earlier on the path being searched (the path's cuts are not committed yet)."""
        c = self.cuts[ci]
        x, y = self.grid.node_xy(node[1], node[2])
        r = rect_c(x, y, c.size, c.size)
        cur = node
        for _ in range(back):
            p = prev.get(cur)
            if not p:
                return False
            a, v = p
            if v is not None and not isinstance(v, tuple) and self.cuts[v].name == c.name and (a[1], a[2]) != (node[1], node[2]):
                ax, ay = self.grid.node_xy(a[1], a[2])
                if rect_c(ax, ay, c.size, c.size).dist(r) < c.space - 1e-9:
                    return True
            cur = a
        return False

    def _notch_free(self, adds, net, prev_rect, step=None) -> bool:
        """A new shape may come near a shape of its own net only by touching it, or where the
        gap between them is already filled (by the segment the path arrived on, or by one
        committed shape): a narrow gap inside one net is a notch, a violation whatever the net."""
        for layer, r in adds:
            sp = next(m.space for m in self.metals if m.name == layer)
            for s in self._near(layer, r, sp):
                if s.net != net:
                    continue
                d = s.rect.dist(r)
                if d <= 1e-9 or d >= sp - 1e-9:
                    continue
                if step is not None:   # a shape straight ahead: the path closes the gap next
                    sx, sy = step
                    xo = min(r.x1, s.rect.x1) - max(r.x0, s.rect.x0)
                    yo = min(r.y1, s.rect.y1) - max(r.y0, s.rect.y0)
                    if (sy > 0 and s.rect.y0 >= r.y1 and xo > 0) or (sy < 0 and s.rect.y1 <= r.y0 and xo > 0) or \
                            (sx > 0 and s.rect.x0 >= r.x1 and yo > 0) or (sx < 0 and s.rect.x1 <= r.x0 and yo > 0):
                        continue
                g = Rect(min(r.x1, s.rect.x1), min(r.y1, s.rect.y1), max(r.x0, s.rect.x0), max(r.y0, s.rect.y0))
                g = Rect(min(g.x0, g.x1), min(g.y0, g.y1), max(g.x0, g.x1), max(g.y0, g.y1))
                # facing edges: the gap spans only the overlap of the two shapes
                xo0, xo1 = max(r.x0, s.rect.x0), min(r.x1, s.rect.x1)
                yo0, yo1 = max(r.y0, s.rect.y0), min(r.y1, s.rect.y1)
                if xo1 > xo0:
                    g = Rect(xo0, g.y0, xo1, g.y1)
                elif yo1 > yo0:
                    g = Rect(g.x0, yo0, g.x1, yo1)
                cov = [prev_rect] if prev_rect is not None and prev_rect[0] == layer else []
                if any(c[1].x0 <= g.x0 + 1e-9 and c[1].x1 >= g.x1 - 1e-9 and c[1].y0 <= g.y0 + 1e-9
                       and c[1].y1 >= g.y1 - 1e-9 for c in cov):
                    continue
                if any(o.net == net and o.rect.x0 <= g.x0 + 1e-9 and o.rect.x1 >= g.x1 - 1e-9
                       and o.rect.y0 <= g.y0 + 1e-9 and o.rect.y1 >= g.y1 - 1e-9
                       for o in self._near(layer, g, 0.0)):
                    continue
                return False
        return True

    max_expand = 20000

    def _astar(self, sources, targets, net, max_expand=None):
        max_expand = max_expand or self.max_expand
        tset = set(targets)
        if not tset:
            raise RouteError(f"{net}: no target nodes")
        txy = [self.grid.node_xy(t[1], t[2]) for t in tset]

        def h(n):
            x, y = self.grid.node_xy(n[1], n[2])
            return min(abs(x - a) + abs(y - b) for a, b in txy) * self.h_weight

        openq = []
        best = {}
        prev = {}
        for s in sources:
            best[s] = 0.0
            prev[s] = None
            heapq.heappush(openq, (h(s), 0.0, s, None))
        n = 0
        while openq:
            f, g, node, d = heapq.heappop(openq)
            if g > best.get(node, 1e18) + 1e-12:
                continue
            if node in tset:
                path = []
                cur = node
                while cur is not None:
                    path.append(cur)
                    cur = prev[cur][0] if prev[cur] else None
                return path[::-1], prev
            n += 1
            if n > max_expand:
                break
            pv = prev.get(node)
            prev_rect = None
            if pv and pv[1] is None:
                a = pv[0]
                prev_rect = (self.metals[a[0]].name,
                             self._seg_rect(a[0], self.grid.node_xy(a[1], a[2]), self.grid.node_xy(node[1], node[2])))
            for nb, cost, via, adds in self._neighbours(node, net):
                step = via if isinstance(via, tuple) else None
                if not self._notch_free(adds, net, prev_rect, step):
                    continue
                via = None if isinstance(via, tuple) else via
                if via is not None and self._cut_near_path(node, via, prev):
                    continue
                # direction change penalty
                dirn = ((nb[1] > node[1]) - (nb[1] < node[1]), (nb[2] > node[2]) - (nb[2] < node[2]),
                        nb[0] - node[0])
                pen = 0.0
                if d is not None and via is None and d != dirn and d[2] == 0:
                    pen = self.metals[node[0]].bend_cost
                ng = g + cost + pen
                if self.penalty:
                    ng += self.penalty.get(nb, 0.0)
                if ng < best.get(nb, 1e18) - 1e-12:
                    best[nb] = ng
                    prev[nb] = (node, via)
                    heapq.heappush(openq, (ng + h(nb), ng, nb, dirn))
        return None, None

    def _commit(self, path, prev, net):
        for k in range(1, len(path)):
            a, b = path[k - 1], path[k]
            via = prev[b][1]
            if via is None:
                li = a[0]
                r = self._seg_rect(li, self.grid.node_xy(a[1], a[2]), self.grid.node_xy(b[1], b[2]))
                self.added.append(self.add_shape(self.metals[li].name, r, net))
            else:
                x, y = self.grid.node_xy(a[1], a[2])
                cut, lo, hi = self._via_rects(via, x, y)
                c = self.cuts[via]
                self.added_cuts.append(Shape(c.name, cut, net))
                self.add_cut(c.name, cut, net)
                for li, r in ((c.lower, lo), (c.lower + 1, hi)):
                    self.added.append(self.add_shape(self.metals[li].name, r, net))
        # every node of the path is now a source for later connections of this net
        return set(path)

    def route_net(self, net: str, terminals: list[list[tuple[int, int, int]]],
                  choice: list[tuple[int, int, int]] | None = None) -> set:
        """Connect all terminals (each a list of grid nodes already belonging to the net), then,
        if ``choice`` is given and the tree owns none of its nodes, reach the nearest one."""
        terms = [sorted(set(t)) for t in terminals if t]
        if not terms:
            raise RouteError(f"net {net}: no terminals")
        tree = set(terms[0])
        if len(terms) >= 2:
            tree = self._connect(net, terms)
        if choice:
            cset = set(choice)
            if not (tree & cset):
                sources = [n for n in tree if self._node_ok(n[0], n[1], n[2], net)] or list(tree)
                path, prev = self._astar(sources, [c for c in cset if self._node_ok(c[0], c[1], c[2], net)], net)
                if path is None:
                    raise RouteError(f"net {net}: cannot reach a pin position")
                tree |= self._commit(path, prev, net)
        return tree

    def _connect(self, net, terms):
        # start with the terminal with the fewest nodes, grow a tree
        terms.sort(key=len)
        tree = set(terms[0])
        rest = [set(t) for t in terms[1:]]
        while rest:
            targets = set().union(*rest)
            sources = [n for n in tree if self._node_ok(n[0], n[1], n[2], net)] or list(tree)
            path, prev = self._astar(sources, targets, net)
            if path is None:
                raise RouteError(f"net {net}: cannot reach {len(rest)} terminal(s)")
            tree |= self._commit(path, prev, net)
            end = path[-1]
            for t in rest:
                if end in t:
                    tree |= t
                    rest.remove(t)
                    break
        return tree

    def fill_notches(self) -> list[str]:
        """Bridge gaps narrower than the spacing rule between shapes of one net (a notch is a
        violation whatever the net). Returns the nets whose bridge would hit another net."""
        bad = []
        for m in self.metals:
            for _ in range(3):
                added = False
                shapes = list(self._buckets.get(m.name, []))
                # visit each pair once, in list order (not by id(): memory addresses would make
                # the bridges, and so the layout, differ from run to run)
                rank = {id(s): k for k, s in enumerate(shapes)}
                for a_i in range(len(shapes)):
                    a = shapes[a_i]
                    near = sorted(self._near(m.name, a.rect, m.space), key=lambda s: rank.get(id(s), len(rank)))
                    for b in near:
                        if b.net != a.net or b is a or rank.get(id(b), len(rank)) < a_i:
                            continue
                        d = a.rect.dist(b.rect)
                        if not (1e-9 < d < m.space - 1e-9):
                            continue
                        ra, rb = a.rect, b.rect
                        xo0, xo1 = max(ra.x0, rb.x0), min(ra.x1, rb.x1)
                        yo0, yo1 = max(ra.y0, rb.y0), min(ra.y1, rb.y1)
                        if xo1 > xo0 + 1e-9:      # facing in y
                            br = Rect(xo0, min(ra.y1, rb.y1), xo1, max(ra.y0, rb.y0))
                        elif yo1 > yo0 + 1e-9:    # facing in x
                            br = Rect(min(ra.x1, rb.x1), yo0, max(ra.x0, rb.x0), yo1)
                        else:                      # corner to corner: no bridge (no notch)
                            continue
                        if any(o.net == a.net and o.rect.x0 <= br.x0 + 1e-9 and o.rect.x1 >= br.x1 - 1e-9
                               and o.rect.y0 <= br.y0 + 1e-9 and o.rect.y1 >= br.y1 - 1e-9
                               for o in self._near(m.name, br, 0.0)):
                            continue
                        if min(br.x1 - br.x0, br.y1 - br.y0) < m.width - 1e-9 and \
                                max(xo1 - xo0, yo1 - yo0) < m.width - 1e-9:
                            # the two shapes overlap by less than a wire width: widen the
                            # bridge to a full wire width, inside the span of the two shapes
                            if xo1 > xo0 + 1e-9:
                                lo, hi = min(ra.x0, rb.x0), max(ra.x1, rb.x1)
                                c = min(max((xo0 + xo1) / 2, lo + m.width / 2), hi - m.width / 2)
                                br = Rect(c - m.width / 2, br.y0, c + m.width / 2, br.y1)
                            else:
                                lo, hi = min(ra.y0, rb.y0), max(ra.y1, rb.y1)
                                c = min(max((yo0 + yo1) / 2, lo + m.width / 2), hi - m.width / 2)
                                br = Rect(br.x0, c - m.width / 2, br.x1, c + m.width / 2)
                        if not self._metal_ok(self.metals.index(m), br, a.net):
                            bad.append(f"{a.net} bridge {m.name} {br}")
                            continue
                        self.added.append(self.add_shape(m.name, br, a.net))
                        added = True
                if not added:
                    break
        return bad

    def draw(self, cell: Layout) -> None:
        """Write what the router added into the cell (snapped to the 5 nm grid)."""
        for s in self.added + self.added_cuts:
            r = s.rect
            cell.rect(s.layer, snap(r.x0), snap(r.y0), snap(r.x1), snap(r.y1))


# -- the channel router: rows of cells, routing channels between row pairs, kit tracks ---------
#
# Cells sit in rows that abut in pairs (the second row of a pair flipped); between pairs (and
# above and below them) run routing channels. Every layer keeps to the kit's routing tracks
# (sky130_fd_sc_hd techlef: met1 horizontal at y = 0.17 + 0.34 k, met2 vertical at
# x = 0.23 + 0.46 i, met3 horizontal at y = 0.34 + 0.68 k, met4 vertical at x = 0.46 + 0.92 i),
# with short wrong-way jogs on met1 and met2 at a higher cost. A row's VDD/VSS rails are met1 and
# its VMID track is met2 at mid-height, so a met2 wire can cross a row edge but never a whole
# row: the router finds that out from the geometry (the rails and the VMID track are fixed
# shapes), and crosses rows on met3/met4 instead. Pins are reached through li1 access points
# (an mcon inside the pin's li1 where the cell's met1 leaves room), which the caller lists.

KIT_TRACKS = {           # layer -> (direction, pitch, offset), from the kit's techlef
    "li1": ("v", 0.46, 0.23),
    "met1": ("h", 0.34, 0.17),
    "met2": ("v", 0.46, 0.23),
    "met3": ("h", 0.68, 0.34),
    "met4": ("v", 0.92, 0.46),
}


def kit_tracks(tlef: str | None = None) -> dict[str, tuple[str, float, float]]:
    """Directions, pitches and offsets of the routing layers, read from the kit's techlef when
    it is there (falls back to KIT_TRACKS, which holds the same numbers)."""
    import re
    from pathlib import Path
    out = dict(KIT_TRACKS)
    try:
        from . import pdk
        path = Path(tlef) if tlef else pdk.ref_file(pdk.TECH_LEF)
        text = path.read_text()
    except Exception:  # noqa: BLE001 - the table above is the same data
        return out
    for name in out:
        m = re.search(rf"LAYER {name}\b(.*?)END {name}", text, re.S)
        if not m:
            continue
        body = m.group(1)
        d = re.search(r"DIRECTION (\w+)", body)
        p = re.search(r"PITCH ([\d.]+)", body)
        o = re.search(r"OFFSET ([\d.]+)", body)
        if d and p and o:
            out[name] = ("h" if d.group(1).upper() == "HORIZONTAL" else "v", float(p.group(1)), float(o.group(1)))
    return out


def _rot(c: Cut, lo: bool = False, hi: bool = False) -> Cut:
    return Cut(c.name, c.lower, c.size, c.space, c.pad_lo[::-1] if lo else c.pad_lo,
               c.pad_hi[::-1] if hi else c.pad_hi, c.cost + 0.1)


@dataclass
class Terminal:
    """One pin of a net: the points (layer name, x, y) where the route may land on it."""
    net: str
    points: list[tuple[str, float, float]]
    name: str = ""


class ChannelRouter:
    """Routes the signal nets of a row placement on li1 (access points only), met1..met4.

    ``fixed`` are the shapes already there (cells' li1/met1/met2, rails, power straps), each
    with its net (a cell's internal shapes carry a net no route has, so they are only kept
    clear of); ``cuts`` the fixed contacts and vias. ``check()`` proves the result: no shape
    of one net overlaps or comes within spacing of another net, and every net's terminals are
    joined through its own shapes; LVS of the routed layout is the independent proof.
    """

    GRID = (0.23, 0.17)

    def __init__(self, bounds: Rect, fixed: list[Shape], cuts: list[Shape], access_xs: list[float] = (),
                 wrong_way: float = 4.0, h_weight: float = 1.3):
        self.bounds = bounds
        self.fixed = list(fixed)
        self.fixed_cuts = list(cuts)
        self.tracks = kit_tracks()
        gx, gy = self.GRID
        x0, x1 = math.floor(bounds.x0 / gx), math.ceil(bounds.x1 / gx)
        y0, y1 = math.floor(bounds.y0 / gy), math.ceil(bounds.y1 / gy)
        lattice = [round(k * gx, 3) for k in range(x0, x1 + 1) if bounds.x0 <= k * gx <= bounds.x1]
        xs = sorted(set(lattice) | {round(x, 3) for x in access_xs})
        ys = [round(k * gy, 3) for k in range(y0, y1 + 1) if bounds.y0 <= k * gy <= bounds.y1]
        self.grid = Grid(xs, ys)
        self.xi = {x: i for i, x in enumerate(xs)}
        self.yi = {y: j for j, y in enumerate(ys)}

        def on(vals, layer):
            _, p, o = self.tracks[layer]
            return {k for k, v in enumerate(vals) if abs(((v - o) / p) - round((v - o) / p)) < 1e-6}
        X2, X4 = on(xs, "met2"), on(xs, "met4")
        Y1, Y3 = on(ys, "met1"), on(ys, "met3")
        acc = {self.xi[round(x, 3)] for x in access_xs}
        self.track_sets = {1: (X2 | acc, Y1), 2: (X2, Y1 | Y3), 3: (X2 | X4, Y3), 4: (X4, Y3)}
        metals = sky130_metals()
        for li, pref in ((1, "h"), (2, "v"), (3, "h"), (4, "v")):
            metals[li].pref = pref
            metals[li].wrong_way = wrong_way
            if li >= 3:   # the upper layers keep strictly to their direction
                metals[li].horizontal = pref == "h"
                metals[li].vertical = pref == "v"
        metals[0].horizontal = metals[0].vertical = False
        base = sky130_cuts()
        self.metals = metals
        self.cuts = base + [_rot(base[0], hi=True), _rot(base[1], hi=True), _rot(base[1], lo=True)]
        self.wrong_way, self.h_weight = wrong_way, h_weight
        self.rt: Router | None = None
        self.terms: dict[str, list[Terminal]] = {}
        self.io: dict[str, list[tuple[str, float, float]]] = {}
        self.log: list[str] = []
        self.penalty: dict = {}

    # -- setup ------------------------------------------------------------------------------
    def node(self, layer: str, x: float, y: float) -> tuple[int, int, int]:
        li = [m.name for m in self.metals].index(layer)
        return (li, self.xi[round(x, 3)], self.yi[round(y, 3)])

    def _fresh(self) -> Router:
        only = {0: set()}
        for ts in self.terms.values():
            for t in ts:
                for (layer, x, y) in t.points:
                    if layer == "li1":
                        n = self.node(layer, x, y)
                        only[0].add((n[1], n[2]))
        rt = Router(self.grid, self.metals, self.cuts, bounds=self.bounds,
                    tracks={li: (ax, ay) for li, (ax, ay) in self.track_sets.items()}, only=only,
                    h_weight=self.h_weight)
        rt.max_expand = 200000
        rt.penalty = self.penalty
        for s in self.fixed:
            rt.add_shape(s.layer, s.rect, s.net)
        for s in self.fixed_cuts:
            # a new cut never lands on a fixed one (two overlapping cuts of one net would make
            # one odd-sized cut): fixed cuts count as another net
            rt.add_cut(s.layer, s.rect, s.net + "#fixed")
        return rt

    def add_net(self, net: str, terminals: list[Terminal], io: list[tuple[str, float, float]] | None = None):
        """A net to route: its terminals (each reached at one of its points), and optionally
        the points of which the route must reach one (a boundary pin position)."""
        self.terms[net] = terminals
        if io:
            self.io[net] = io

    def _nodes(self, pts) -> list[tuple[int, int, int]]:
        out = []
        for (layer, x, y) in pts:
            try:
                out.append(self.node(layer, x, y))
            except (KeyError, ValueError):
                continue
        return out

    # -- routing ----------------------------------------------------------------------------
    def _net_args(self, net):
        terms = [self._nodes(t.points) for t in self.terms[net]]
        terms = [t for t in terms if t]
        if len(terms) < len(self.terms[net]):
            raise RouteError(f"net {net}: a terminal has no access point on the grid")
        choice = self._nodes(self.io.get(net, [])) or None
        return terms, choice

    def _rebuild(self, routed: dict[str, tuple[list[Shape], list[Shape]]]) -> Router:
        rt = self._fresh()
        for shapes, cuts in routed.values():
            for s in shapes:
                rt.added.append(s)
                rt.add_shape(s.layer, s.rect, s.net)
            for c in cuts:
                rt.added_cuts.append(c)
                rt.add_cut(c.layer, c.rect, c.net)
        return rt

    def _victims(self, net: str, shapes: list[Shape], cuts: list[Shape], routed) -> set[str]:
        """Routed nets whose shapes a route of ``net`` would come too close to."""
        space = {m.name: m.space for m in self.metals}
        cspace = {c.name: c.space for c in self.cuts}
        idx = _Index([s for n, (ss, cc) in routed.items() for s in ss + cc])
        out = set()
        import bisect
        xs, ys = self.grid.xs, self.grid.ys
        names = [m.name for m in self.metals]
        for s in shapes + cuts:
            sp = space.get(s.layer, cspace.get(s.layer, 0.0))
            for o in idx.near(s.layer, s.rect, sp):
                if o.net != net and o.rect.dist(s.rect) < sp - 1e-9:
                    out.add(o.net)
                    # congestion history: the contested place costs more from now on
                    layers = [names.index(s.layer)] if s.layer in names else \
                        [c.lower for c in self.cuts if c.name == s.layer][:1] + \
                        [c.lower + 1 for c in self.cuts if c.name == s.layer][:1]
                    r = s.rect.grow(0.2)
                    for i in range(bisect.bisect_left(xs, r.x0), bisect.bisect_right(xs, r.x1)):
                        for j in range(bisect.bisect_left(ys, r.y0), bisect.bisect_right(ys, r.y1)):
                            for li in layers:
                                self.penalty[(li, i, j)] = self.penalty.get((li, i, j), 0.0) + 1.0
        return out

    def route(self, order: list[str] | None = None, max_rips: int = 12) -> Router:
        """Route every net in turn (longest first). A net that cannot be routed is routed alone
        on the cells (its ideal route), the nets in its way are ripped up, and they are routed
        again after it (each net at most ``max_rips`` times). Then fill notches and necks, grow
        small islands to minimum area, and check the result."""
        def span(n):
            pts = [p for t in self.terms[n] for p in t.points] + self.io.get(n, [])
            xs = [p[1] for p in pts]
            ys = [p[2] for p in pts]
            return (max(xs) - min(xs)) + (max(ys) - min(ys)) if pts else 0
        queue = list(order or sorted(self.terms, key=lambda n: (-span(n), n)))
        routed: dict[str, tuple[list[Shape], list[Shape]]] = {}
        rips: dict[str, int] = {}
        rt = self._fresh()
        while queue:
            net = queue.pop(0)
            terms, choice = self._net_args(net)
            if len(terms) < 2 and not choice:
                continue
            n0, c0 = len(rt.added), len(rt.added_cuts)
            try:
                rt.route_net(net, terms, choice)
                routed[net] = (rt.added[n0:], rt.added_cuts[c0:])
                continue
            except RouteError as e:
                err = e
            # the ideal route of this net, alone among the cells
            alone = self._fresh()
            try:
                alone.route_net(net, terms, choice)
            except RouteError:
                self.failed_rt = rt
                raise RouteError(f"{err} (even alone among the cells)") from None
            mine = (list(alone.added), list(alone.added_cuts))
            victims = self._victims(net, *mine, routed)
            if not victims or any(rips.get(v, 0) >= max_rips for v in victims):
                self.failed_rt = rt
                raise RouteError(f"{err} (nets in its way: {sorted(victims)[:6]}, ripped up too often)")
            self.log.append(f"{net}: ripped up {sorted(victims)}")
            for v in victims:
                rips[v] = rips.get(v, 0) + 1
                del routed[v]
            routed[net] = mine
            rt = self._rebuild(routed)
            queue = sorted(victims, key=lambda n: (-span(n), n)) + queue
        bad = rt.fill_notches()
        if bad:
            raise RouteError(f"notch between shapes of {sorted(set(bad))} cannot be filled")
        self._fix_necks(rt)
        self._min_area(rt)
        self.rt = rt
        probs = self.check()
        if probs:
            raise RouteError("routed result fails its own check: " + "; ".join(probs[:5]))
        return rt

    def _fix_necks(self, rt: Router) -> None:
        """Two shapes of one net that meet only at a corner, or along an edge shorter than the
        wire width, make a neck narrower than the width rule: fill it with a width-square over
        the place where they meet."""
        for li, m in enumerate(self.metals):
            if li == 0:
                continue
            w = m.width
            for _ in range(3):
                added = False
                mine = [s for s in rt.added if s.layer == m.name]
                idx = _Index([s for s in rt.shapes if s.layer == m.name])
                for s in mine:
                    for o in idx.near(m.name, s.rect, 0.0):
                        if o is s or o.net != s.net or not s.rect.touches(o.rect):
                            continue
                        a, b = s.rect, o.rect
                        ix0, ix1 = max(a.x0, b.x0), min(a.x1, b.x1)
                        iy0, iy1 = max(a.y0, b.y0), min(a.y1, b.y1)
                        if ix1 - ix0 >= w - 1e-9 or iy1 - iy0 >= w - 1e-9:
                            continue
                        if _covers(a, b) or _covers(b, a):
                            continue
                        # already bridged by a shape of the net covering the meeting place grown
                        cx, cy = (ix0 + ix1) / 2, (iy0 + iy1) / 2
                        if any(q.net == s.net and q.rect.x1 - q.rect.x0 >= w - 1e-9 and q.rect.y1 - q.rect.y0 >= w - 1e-9
                               and q.rect.x0 <= ix0 + 1e-9 and q.rect.x1 >= ix1 - 1e-9 and q.rect.y0 <= iy0 + 1e-9
                               and q.rect.y1 >= iy1 - 1e-9 and q.rect != s.rect and q.rect != o.rect
                               and q.rect.touches(a) and q.rect.touches(b) and _overlap_or_abut(q.rect, a)
                               and _overlap_or_abut(q.rect, b)
                               for q in idx.near(m.name, Rect(ix0, iy0, ix1, iy1), 0.0)):
                            continue
                        ux0, uy0 = min(a.x0, b.x0), min(a.y0, b.y0)
                        ux1, uy1 = max(a.x1, b.x1), max(a.y1, b.y1)
                        done = False
                        for fx in (ix0, ix1 - w, cx - w / 2):
                            for fy in (iy0, iy1 - w, cy - w / 2):
                                f = Rect(snap(max(ux0, min(fx, ux1 - w))), snap(max(uy0, min(fy, uy1 - w))), 0, 0)
                                f = Rect(f.x0, f.y0, snap(f.x0 + w), snap(f.y0 + w))
                                if not (f.x0 <= ix0 + 1e-9 and f.x1 >= ix1 - 1e-9 and f.y0 <= iy0 + 1e-9 and f.y1 >= iy1 - 1e-9):
                                    continue
                                if rt._metal_ok(li, f, s.net):
                                    sh = Shape(m.name, f, s.net)
                                    rt.added.append(sh)
                                    rt.add_shape(m.name, f, s.net)
                                    done = added = True
                                    break
                            if done:
                                break
                        if not done:
                            raise RouteError(f"{m.name} neck of {s.net} at {Rect(ix0, iy0, ix1, iy1)} cannot be filled")
                        break
                if not added:
                    break

    MIN_AREA = {"met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}

    def _min_area(self, rt: Router) -> None:
        """Grow routed islands (via landings that are all a net has on a layer) to the layer's
        minimum area, along the layer's direction where it is legal."""
        for li, m in enumerate(self.metals):
            if m.name not in self.MIN_AREA:
                continue
            amin = rule(self.MIN_AREA[m.name])
            mine = [s for s in rt.added if s.layer == m.name]
            groups: list[list[Shape]] = []
            for s in mine:
                hit = [g for g in groups if any(s.net == o.net and s.rect.touches(o.rect) for o in g)]
                merged = [s]
                for g in hit:
                    merged += g
                    groups.remove(g)
                groups.append(merged)
            for g in groups:
                net = g[0].net
                if any(f.net == net and f.layer == m.name and any(f.rect.touches(o.rect) for o in g)
                       for f in self.fixed):
                    continue
                x0 = min(o.rect.x0 for o in g); x1 = max(o.rect.x1 for o in g)
                y0 = min(o.rect.y0 for o in g); y1 = max(o.rect.y1 for o in g)
                area = _union_area([o.rect for o in g])
                if area >= amin + 1e-6:
                    continue
                w, h = x1 - x0, y1 - y0
                dirs = ("h", "v") if m.pref == "h" else ("v", "h")
                grown = None
                for d in dirs:
                    if d == "h":
                        need = snap(amin / h - w + 0.02)
                        cands = [Rect(x0 - need / 2, y0, x1 + need / 2, y1), Rect(x0, y0, x1 + need, y1),
                                 Rect(x0 - need, y0, x1, y1)]
                    else:
                        need = snap(amin / w - h + 0.02)
                        cands = [Rect(x0, y0 - need / 2, x1, y1 + need / 2), Rect(x0, y0, x1, y1 + need),
                                 Rect(x0, y0 - need, x1, y1)]
                    for r in cands:
                        r = Rect(snap(r.x0), snap(r.y0), snap(r.x1), snap(r.y1))
                        if rt._metal_ok(li, r, net):
                            grown = r
                            break
                    if grown:
                        break
                if grown is None:
                    raise RouteError(f"{m.name} island of {net} below minimum area, no room to grow")
                s = Shape(m.name, grown, net)
                rt.added.append(s)
                rt.add_shape(m.name, grown, net)

    # -- proof --------------------------------------------------------------------------------
    def check(self, shapes: list[Shape] | None = None, cuts: list[Shape] | None = None) -> list[str]:
        """Problems of a routed result (nothing = legal and complete): spacing and shorts between
        different nets on every routed layer and cut layer, and per net connectivity of all its
        terminals through its own shapes. ``shapes``/``cuts`` default to what the router drew;
        pass a damaged copy to see the check catch it."""
        rt = self.rt
        shapes = list(rt.added if shapes is None else shapes)
        cuts = list(rt.added_cuts if cuts is None else cuts)
        probs = []
        space = {m.name: m.space for m in self.metals}
        cspace = {c.name: c.space for c in self.cuts}
        allm = shapes + self.fixed
        allc = cuts + self.fixed_cuts
        idx = _Index(allm)
        for s in shapes:
            for o in idx.near(s.layer, s.rect, space[s.layer]):
                if o is s or o.net == s.net:
                    continue
                d = o.rect.dist(s.rect)
                if s.rect.overlaps(o.rect) or d < space[s.layer] - 1e-9:
                    probs.append(f"{s.layer} {s.net} vs {o.net}: {'short' if s.rect.overlaps(o.rect) or d == 0 else f'{d:.3f} apart'}")
        cidx = _Index(allc)
        for s in cuts:
            for o in cidx.near(s.layer, s.rect, cspace[s.layer]):
                if o is s or (o.net == s.net and o.rect.overlaps(s.rect)):
                    continue
                if o.rect.dist(s.rect) < cspace[s.layer] - 1e-9:
                    probs.append(f"{s.layer} {s.net} vs {o.net}: cut spacing")
        # connectivity per net
        lower = {c.name: (self.metals[c.lower].name, self.metals[c.lower + 1].name) for c in self.cuts}
        for net, terms in self.terms.items():
            mine = [s for s in allm if s.net == net]
            mc = [s for s in allc if s.net == net]
            if len(terms) < 2 and net not in self.io:
                continue
            pieces = Pieces(len(mine))
            find = pieces.find
            mi = _Index(mine)
            pos = {id(s): k for k, s in enumerate(mine)}
            for k, s in enumerate(mine):
                for o in mi.near(s.layer, s.rect, 0.0):
                    if o is not s and s.rect.touches(o.rect) and _overlap_or_abut(s.rect, o.rect):
                        pieces.join(k, pos[id(o)])
            for c in mc:
                lo_l, hi_l = lower[c.layer]
                lo = [pos[id(o)] for o in mi.near(lo_l, c.rect, 0.0) if _covers(o.rect, c.rect)]
                hi = [pos[id(o)] for o in mi.near(hi_l, c.rect, 0.0) if _covers(o.rect, c.rect)]
                for a in lo + hi:
                    pieces.join(a, (lo + hi)[0])
                if not lo or not hi:
                    probs.append(f"{c.layer} of {net} at {c.rect} lands on nothing")
            comps = []
            for t in terms:
                ks = set()
                for (layer, x, y) in t.points:
                    p = Rect(x - 1e-3, y - 1e-3, x + 1e-3, y + 1e-3)
                    ks |= {find(pos[id(o)]) for o in mi.near(layer, p, 0.0) if _covers(o.rect, p)}
                comps.append(ks)
            if self.io.get(net):
                ks = set()
                for (layer, x, y) in self.io[net]:
                    p = Rect(x - 1e-3, y - 1e-3, x + 1e-3, y + 1e-3)
                    ks |= {find(pos[id(o)]) for o in mi.near(layer, p, 0.0) if _covers(o.rect, p)}
                comps.append(ks)
            common = set.intersection(*comps) if comps else set()
            if not common:
                probs.append(f"net {net}: terminals not all connected")
        return probs


def _covers(a: Rect, b: Rect) -> bool:
    return a.x0 <= b.x0 + 1e-9 and a.y0 <= b.y0 + 1e-9 and a.x1 >= b.x1 - 1e-9 and a.y1 >= b.y1 - 1e-9


def _overlap_or_abut(a: Rect, b: Rect) -> bool:
    """Touching along an edge of positive length (corner contact does not connect)."""
    xo = min(a.x1, b.x1) - max(a.x0, b.x0)
    yo = min(a.y1, b.y1) - max(a.y0, b.y0)
    return (xo > 1e-9 and yo >= -1e-9) or (yo > 1e-9 and xo >= -1e-9)


def _union_area(rects: list[Rect]) -> float:
    xs = sorted({r.x0 for r in rects} | {r.x1 for r in rects})
    area = 0.0
    for a, b in zip(xs, xs[1:]):
        spans = sorted((r.y0, r.y1) for r in rects if r.x0 <= a + 1e-12 and r.x1 >= b - 1e-12)
        tot, cur = 0.0, None
        for y0, y1 in spans:
            if cur is None or y0 > cur[1]:
                if cur:
                    tot += cur[1] - cur[0]
                cur = [y0, y1]
            else:
                cur[1] = max(cur[1], y1)
        if cur:
            tot += cur[1] - cur[0]
        area += tot * (b - a)
    return area


class _Index:
    """Shapes binned by layer on a 2 um grid."""

    def __init__(self, shapes: list[Shape], b: float = 2.0):
        self.b = b
        self.bins: dict = {}
        for s in shapes:
            for k in self._keys(s.layer, s.rect):
                self.bins.setdefault(k, []).append(s)

    def add(self, s: Shape) -> None:
        for k in self._keys(s.layer, s.rect):
            self.bins.setdefault(k, []).append(s)

    def _keys(self, layer, r):
        b = self.b
        for i in range(math.floor(r.x0 / b), math.floor(r.x1 / b) + 1):
            for j in range(math.floor(r.y0 / b), math.floor(r.y1 / b) + 1):
                yield (layer, i, j)

    def near(self, layer, r, d):
        seen = set()
        for k in self._keys(layer, r.grow(d)):
            for s in self.bins.get(k, ()):
                if id(s) not in seen:
                    seen.add(id(s))
                    yield s
