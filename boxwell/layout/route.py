from __future__ import annotations

import heapq
import math
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from .. import tech
from .channel import check_metal
from .draw import Canvas, Rect, centred
from ..tech import GRID, RULES, snap

WIRE = 0.17
PAD = RULES.via + 2 * RULES.met_via_enclosure
DBU = 0.001
# passing over another net's terminal can take its only way out, so it costs extra
CROWDING = 3.0
# a grid cell holds the number of the net that occupies it; a top cell's grids run to tens of millions
# of cells, so they are kept in two bytes
CELL = np.int16
# the side, in grid cells, of the blocks whose summed-area table finds a window in open ground free at once
BLOCK = 16


@dataclass(frozen=True)
class Metals:
    """The two metals that a router joins nets on, the lower one first in each pair, and the via between them.

    Terminals lie on the first metal. Occupancy is kept on a grid of `grid` um, and a shape marks every grid
    cell that it touches, so a spacing test is never short by a fraction of a cell.
    """

    layers: tuple[tech.Layer, tech.Layer]
    wires: tuple[float, float]
    spaces: tuple[float, float]
    pads: tuple[float, float]
    via: tech.Layer
    cut: float
    cut_space: float
    costs: tuple[float, float]
    via_cost: float
    pitch: float
    grid: float = GRID
    # a route starts only from grid points that leave its whole wire on the terminal
    inset: bool = False


# inside a block: met1 is left to the terminals where it can be, so a step on it costs more than one on met2
BLOCK_METALS = Metals(layers=(tech.MET1, tech.MET2), wires=(WIRE, WIRE),
                      spaces=(RULES.met1_space, RULES.met2_space), pads=(PAD, PAD), via=tech.VIA1,
                      cut=RULES.via, cut_space=RULES.via_space, costs=(2.0, 1.0), via_cost=0.8, pitch=0.46)


def _blocks(cells: np.ndarray) -> np.ndarray:
    """The summed-area table of the blocks of BLOCK by BLOCK cells that hold a true cell, with a row and a
    column of zeros in front."""
    height, width = cells.shape
    rows, columns = -(-height // BLOCK), -(-width // BLOCK)
    padded = np.zeros((rows * BLOCK, columns * BLOCK), dtype=bool)
    padded[:height, :width] = cells
    held = np.logical_or.reduce(padded.reshape(rows, BLOCK, columns * BLOCK), axis=1)
    held = np.logical_or.reduce(held.reshape(rows, columns, BLOCK), axis=2)
    table = np.zeros((rows + 1, columns + 1), dtype=np.int32)
    np.cumsum(held.cumsum(axis=0, dtype=np.int32), axis=1, out=table[1:, 1:])
    return table


class RoutingError(ValueError):
    """A net that the router could not join."""

    def __init__(self, net: str, message: str):
        super().__init__(f"{net}: {message}")
        self.net = net
        self.message = message

    def __reduce__(self):
        # a build worker's error reaches the parent by pickling, which passes args alone by default
        return type(self), (self.net, self.message)


@dataclass(frozen=True)
class Wire:
    layer: tech.Layer
    net: str
    rect: Rect


class Router:
    """Joins the terminals of each net on two metals, by default met1 and met2 inside a block, keeping every
    other net's metal at its spacing.

    The grid has a line through the centre of every terminal and further lines at a fixed pitch. Occupancy
    is kept on the manufacturing grid inside a block, so a spacing check there is exact.
    """

    def __init__(self, area: Rect, metals: Metals = BLOCK_METALS):
        self.area = area
        self.metals = metals
        self.columns = int(math.ceil(area.width / metals.grid - 1e-6))
        self.rows = int(math.ceil(area.height / metals.grid - 1e-6))
        self.ids: dict[str, int] = {}
        self.terminals: dict[str, list[Rect]] = {}
        self.obstacles: list[tuple[int, Rect, str]] = []
        self._counts: dict[int, tuple[np.ndarray, tuple[int, int]]] = {}
        # metal and vias drawn by hand, which stay when routing starts again
        self.drawn: list[Wire] = []
        self.drawn_vias: list[tuple[str, float, float]] = []
        self._clear()

    def _clear(self) -> None:
        self.occupied = [np.zeros((self.rows, self.columns), dtype=CELL) for _ in self.metals.layers]
        self.vias = np.zeros((self.rows, self.columns), dtype=CELL)
        self.wires: list[Wire] = list(self.drawn)
        self.via_centres: list[tuple[str, float, float]] = list(self.drawn_vias)
        for layer, rect, net in self.obstacles:
            self._grid(layer)[self._span(rect)] = self._id(net)

    def _grid(self, layer: int) -> np.ndarray:
        return self.vias if layer == 2 else self.occupied[layer]

    def _id(self, net: str) -> int:
        number = self.ids.setdefault(net, len(self.ids) + 1)
        if number > np.iinfo(CELL).max:
            raise RoutingError(net, f"more than {np.iinfo(CELL).max} nets in one router")
        return number

    def release(self) -> None:
        """Frees the grids once routing is done; the wires and vias stay for drawing."""
        self.occupied, self.vias, self.zones, self._counts = [], None, None, {}

    def _span(self, rect: Rect) -> tuple[slice, slice]:
        grid = self.metals.grid
        x0 = max(0, int(math.floor((rect.x0 - self.area.x0) / grid + 1e-6)))
        x1 = min(self.columns, int(math.ceil((rect.x1 - self.area.x0) / grid - 1e-6)))
        y0 = max(0, int(math.floor((rect.y0 - self.area.y0) / grid + 1e-6)))
        y1 = min(self.rows, int(math.ceil((rect.y1 - self.area.y0) / grid - 1e-6)))
        return slice(y0, y1), slice(x0, x1)

    def obstacle(self, layer: int, rect: Rect, net: str) -> None:
        """Metal already drawn; layer 0 is the first metal of the pair, 1 the second and 2 their via."""
        self.obstacles.append((layer, rect, net))
        self._grid(layer)[self._span(rect)] = self._id(net)

    def terminal(self, net: str, rect: Rect) -> None:
        self.obstacle(0, rect, net)
        self.terminals.setdefault(net, []).append(rect)

    def add(self, net: str, layer: int, rect: Rect) -> None:
        """Metal of a net drawn by hand, on the first metal (0) or the second (1), kept and drawn as a wire."""
        self.drawn.append(Wire(self.metals.layers[layer], net, rect))
        self.wires.append(self.drawn[-1])
        self.obstacles.append((layer, rect, net))
        self.occupied[layer][self._span(rect)] = self._id(net)

    def add_via(self, net: str, x: float, y: float) -> None:
        """A via drawn by hand, with its pads on both metals."""
        for layer in (0, 1):
            self.add(net, layer, centred(x, y, self.metals.pads[layer], self.metals.pads[layer]))
        cut = centred(x, y, self.metals.cut, self.metals.cut)
        self.obstacles.append((2, cut, net))
        self.vias[self._span(cut)] = self._id(net)
        self.drawn_vias.append((net, x, y))
        self.via_centres.append((net, x, y))

    def _crowding(self) -> np.ndarray:
        zones = np.zeros((self.rows, self.columns), dtype=CELL)
        for net, rects in self.terminals.items():
            for rect in rects:
                zones[self._span(rect.grown(self.metals.pads[0] / 2))] = self._id(net)
        return zones

    def _free(self, grid: np.ndarray, rect: Rect, space: float, net: int) -> bool:
        if (rect.x0 - space < self.area.x0 - 1e-9 or rect.x1 + space > self.area.x1 + 1e-9
                or rect.y0 - space < self.area.y0 - 1e-9 or rect.y1 + space > self.area.y1 + 1e-9):
            return False
        # self._span(rect.grown(space)), written out, since the search asks this about a million times a block
        grid_step, x, y = self.metals.grid, self.area.x0, self.area.y0
        left = max(0, int(math.floor((round(round((rect.x0 - space) / GRID) * GRID, 4) - x) / grid_step + 1e-6)))
        right = min(self.columns,
                    int(math.ceil((round(round((rect.x1 + space) / GRID) * GRID, 4) - x) / grid_step - 1e-6)))
        bottom = max(0, int(math.floor((round(round((rect.y0 - space) / GRID) * GRID, 4) - y) / grid_step + 1e-6)))
        top = min(self.rows, int(math.ceil((round(round((rect.y1 + space) / GRID) * GRID, 4) - y) / grid_step - 1e-6)))
        counts = self._counts.get(id(grid))
        if counts is not None:
            others, coarse, (row0, column0) = counts
            r0, r1, c0, c1 = bottom - row0, top - row0, left - column0, right - column0
            if 0 <= r0 and r1 < others.shape[0] and 0 <= c0 and c1 < others.shape[1]:
                if r1 <= r0 or c1 <= c0:
                    return True
                # the blocks that cover the window hold no cell of another net, or else the window is read
                b0, b1, d0, d1 = r0 // BLOCK, (r1 - 1) // BLOCK + 1, c0 // BLOCK, (c1 - 1) // BLOCK + 1
                if coarse[b1, d1] - coarse[b0, d1] - coarse[b1, d0] + coarse[b0, d0] == 0:
                    return True
                return not others[r0:r1, c0:c1].any()
        window = grid[bottom:top, left:right]
        return not np.any((window != 0) & (window != net))

    def _count_others(self, grids: list[np.ndarray], bound: Rect, net: int) -> None:
        """The cells of other nets inside `bound`, one map for each grid, with a summed-area table of the
        blocks of BLOCK by BLOCK cells that hold any, so that a window in open ground is found free by four
        look-ups, and one near other metal by reading its cells. The net's own metal does not change them,
        so they hold while the net is routed."""
        rows, columns = self._span(bound)
        self._counts = {}
        for grid in grids:
            window = grid[rows, columns]
            others = window != 0
            others &= window != net
            self._counts[id(grid)] = (others, _blocks(others), (rows.start, columns.start))

    # grid

    def _lines(self, centres: list[float], low: float, high: float) -> list[float]:
        lines = sorted({snap(c) for c in centres if low <= c <= high})
        fill = []
        edge = max(self.metals.pads) / 2 + max(self.metals.spaces)
        pitch = self.metals.pitch
        position = low + edge
        while position <= high - edge:
            if all(abs(position - line) >= pitch / 2 for line in lines):
                fill.append(snap(position))
            position += pitch
        return sorted(set(lines + fill))

    def route(self, order: list[str], margin: float = 3.0, attempts: int = 12) -> None:
        """Routes the nets in the order given, a net's search within margin of its terminals.

        A net that finds no path is moved to the front and every net is routed again, at most
        `attempts` times.
        """
        xs = self._lines([r.centre[0] for rects in self.terminals.values() for r in rects],
                         self.area.x0, self.area.x1)
        ys = self._lines([r.centre[1] for rects in self.terminals.values() for r in rects],
                         self.area.y0, self.area.y1)
        order = [net for net in order if len(self.terminals.get(net, [])) > 1]
        self.zones = self._crowding()
        for attempt in range(attempts):
            try:
                for net in order:
                    self._route_net(net, self.terminals[net], xs, ys, margin)
                return
            except RoutingError as error:
                if attempt == attempts - 1:
                    raise
                order = [error.net] + [net for net in order if net != error.net]
                self._clear()

    def _route_net(self, net: str, rects: list[Rect], xs: list[float], ys: list[float], margin: float) -> None:
        try:
            self._route_one(net, rects, xs, ys, margin)
        finally:
            self._counts = {}

    def _route_one(self, net: str, rects: list[Rect], xs: list[float], ys: list[float], margin: float) -> None:
        number = self._id(net)
        bound = rects[0]
        for rect in rects[1:]:
            bound = bound.union(rect)
        bound = bound.grown(margin)
        local_x = [x for x in xs if bound.x0 <= x <= bound.x1]
        local_y = [y for y in ys if bound.y0 <= y <= bound.y1]
        index_x = {x: k for k, x in enumerate(local_x)}

        metals = self.metals

        def inside(rect: Rect) -> set[tuple[int, int, int]]:
            # with inset, a wire that starts at a terminal lies on it for its whole width, so that the two
            # leave no neck where they meet; a terminal too small for that keeps its centre lines
            inset = metals.wires[0] / 2 if metals.inset else 0.0
            found = {(0, index_x[x], j) for x in local_x if rect.x0 + inset - 1e-9 <= x <= rect.x1 - inset + 1e-9
                     for j, y in enumerate(local_y) if rect.y0 + inset - 1e-9 <= y <= rect.y1 - inset + 1e-9}
            if found or not inset:
                return found
            return {(0, index_x[x], j) for x in local_x if rect.x0 <= x <= rect.x1
                    for j, y in enumerate(local_y) if rect.y0 <= y <= rect.y1}

        groups = [inside(rect) for rect in rects]
        for rect, group in zip(rects, groups):
            if not group:
                raise RoutingError(net, f"no grid point on the terminal at {rect}")
        tree = set(groups[0])
        joined = [False] * len(rects)
        joined[0] = True
        for k, group in enumerate(groups):
            if k and group & tree:
                joined[k] = True

        self._count_others([*self.occupied, self.vias, self.zones], bound.grown(2 * max(metals.pads)), number)
        cache: dict[tuple, bool] = {}
        banned_nodes: set[tuple[int, int, int]] = set()
        banned_vias: set[tuple[int, int]] = set()

        def node_free(node: tuple[int, int, int]) -> bool:
            if node in banned_nodes:
                return False
            key = ("n",) + node
            if key not in cache:
                layer, i, j = node
                wire = metals.wires[layer]
                square = centred(local_x[i], local_y[j], wire, wire)
                cache[key] = self._free(self.occupied[layer], square, metals.spaces[layer], number)
            return cache[key]

        def via_free(i: int, j: int) -> bool:
            if (i, j) in banned_vias:
                return False
            key = ("v", i, j)
            if key not in cache:
                cut = centred(local_x[i], local_y[j], metals.cut, metals.cut)
                cache[key] = (all(self._free(self.occupied[k], centred(local_x[i], local_y[j], metals.pads[k],
                                                                       metals.pads[k]), metals.spaces[k], number)
                                  for k in (0, 1))
                              and self._free(self.vias, cut, metals.cut_space, number))
            return cache[key]

        def edge_free(a: tuple[int, int, int], b: tuple[int, int, int]) -> bool:
            key = ("e",) + a + b
            if key not in cache:
                cache[key] = self._free(self.occupied[a[0]], self._segment(a, b, local_x, local_y),
                                        metals.spaces[a[0]], number)
            return cache[key]

        def crowding(a: tuple[int, int, int], b: tuple[int, int, int]) -> float:
            key = ("c",) + a + b
            if key not in cache:
                cache[key] = 0.0 if self._free(self.zones, self._segment(a, b, local_x, local_y), 0.0,
                                               number) else CROWDING
            return cache[key]

        while not all(joined):
            path = self._search(tree, groups, joined, local_x, local_y, node_free, via_free, edge_free,
                                crowding)
            if path is None:
                missing = [rects[k] for k in range(len(rects)) if not joined[k]]
                raise RoutingError(net, f"no path to the terminal at {missing[0]}")
            # pieces of one net that do not touch keep their spacing too, so a path that brings two of them
            # too close loses the vias and nodes there and is searched again
            conflicts = self._own_conflicts(net, path, local_x, local_y)
            if conflicts:
                before = len(banned_nodes) + len(banned_vias)
                for layer, x, y in conflicts:
                    for node in path:
                        near = abs(local_x[node[1]] - x) + abs(local_y[node[2]] - y)
                        if near < 2 * max(metals.pads):
                            banned_vias.add(node[1:])
                        if node[0] == layer and near < metals.pads[layer] and node not in tree:
                            banned_nodes.add(node)
                if len(banned_nodes) + len(banned_vias) == before:
                    raise RoutingError(net, f"pieces of the net too close at {conflicts[0][1:]}")
                cache.clear()
                continue
            self._commit(net, number, path, local_x, local_y)
            tree.update(path)
            for k, group in enumerate(groups):
                if not joined[k] and group & tree:
                    joined[k] = True
            cache.clear()

    def _segment(self, a, b, xs, ys) -> Rect:
        x0, x1 = sorted((xs[a[1]], xs[b[1]]))
        y0, y1 = sorted((ys[a[2]], ys[b[2]]))
        half = self.metals.wires[a[0]] / 2
        return Rect(snap(x0 - half), snap(y0 - half), snap(x1 + half), snap(y1 + half))

    def _search(self, tree, groups, joined, xs, ys, node_free, via_free, edge_free, crowding):
        targets = set()
        for k, group in enumerate(groups):
            if not joined[k]:
                targets |= group
        queue = [(0.0, node) for node in tree]
        heapq.heapify(queue)
        best = {node: 0.0 for node in tree}
        previous: dict = {}
        while queue:
            cost, node = heapq.heappop(queue)
            if cost > best.get(node, float("inf")):
                continue
            if node in targets:
                path = [node]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return path[::-1]
            layer, i, j = node
            steps = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                ni, nj = i + di, j + dj
                if 0 <= ni < len(xs) and 0 <= nj < len(ys):
                    step = abs(xs[ni] - xs[i]) + abs(ys[nj] - ys[j])
                    steps.append(((layer, ni, nj), self.metals.costs[layer] * step, True))
            steps.append(((1 - layer, i, j), self.metals.via_cost, False))
            for following, price, flat in steps:
                if not node_free(following) and following not in targets:
                    continue
                if flat and not edge_free(node, following):
                    continue
                if not flat and not via_free(i, j):
                    continue
                total = cost + price + (crowding(node, following) if flat else 0.0)
                if total < best.get(following, float("inf")) - 1e-12:
                    best[following] = total
                    previous[following] = node
                    heapq.heappush(queue, (total, following))
        return None

    def _pieces(self, path, xs, ys) -> tuple[list[tuple[int, Rect]], list[tuple[float, float]]]:
        """The metal of a path, as (layer, rect), and its via centres."""
        pieces, vias = [], []
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                pieces.append((a[0], self._segment(a, b, xs, ys)))
            else:
                x, y = xs[a[1]], ys[a[2]]
                pads = self.metals.pads
                pieces += [(0, centred(x, y, pads[0], pads[0])), (1, centred(x, y, pads[1], pads[1]))]
                vias.append((x, y))
        return pieces, vias

    def _own_conflicts(self, net: str, path, xs, ys) -> list[tuple[int, float, float]]:
        """Places where the path comes within spacing of metal of its own net that it does not touch."""
        pieces, _ = self._pieces(path, xs, ys)
        dbu = DBU
        found = []
        for layer in (0, 1):
            space = int(round(self.metals.spaces[layer] / dbu))
            new = _region([rect for index, rect in pieces if index == layer], dbu)
            if new.is_empty():
                continue
            old = _region([wire.rect for wire in self.wires
                           if wire.net == net and wire.layer == self.metals.layers[layer]]
                          + (self.terminals.get(net, []) if layer == 0 else []), dbu)
            merged = (old + new).merged()
            for pair in merged.isolated_check(space).each():
                box = pair.bbox()
                if new.interacting(db.Region(box.enlarged(1, 1))).is_empty():
                    continue
                found.append((layer, box.center().x * dbu, box.center().y * dbu))
        return found

    def _commit(self, net: str, number: int, path, xs, ys) -> None:
        pieces, vias = self._pieces(path, xs, ys)
        for layer, rect in pieces:
            self.wires.append(Wire(self.metals.layers[layer], net, rect))
            self.occupied[layer][self._span(rect)] = number
        for x, y in vias:
            self.vias[self._span(centred(x, y, self.metals.cut, self.metals.cut))] = number
            self.via_centres.append((net, x, y))

    def draw(self, canvas: Canvas, check: bool = True) -> None:
        """Draws the wires and vias, with the notches between pieces of one net filled."""
        layout = canvas.layout
        dbu = layout.dbu
        metals = self.metals
        for layer in metals.layers:
            close = int(round(metals.spaces[metals.layers.index(layer)] / 2 / dbu))
            for net in {wire.net for wire in self.wires if wire.layer == layer}:
                region = db.Region()
                for wire in self.wires:
                    if wire.layer == layer and wire.net == net:
                        region.insert(dbu_box(wire.rect, dbu))
                if layer == metals.layers[0]:
                    for rect in self.terminals.get(net, []):
                        region.insert(dbu_box(rect, dbu))
                region = region.merged().sized(close).sized(-close)
                ox, oy = canvas.origin
                region.move(int(round(ox / dbu)), int(round(oy / dbu)))
                canvas.cell.shapes(canvas.index(layer)).insert(region)
        for _, x, y in self.via_centres:
            canvas.rect(metals.via, centred(x, y, metals.cut, metals.cut))
        if check:
            check_metal(canvas)


def _region(rects: list[Rect], dbu: float) -> db.Region:
    region = db.Region()
    for rect in rects:
        region.insert(dbu_box(rect, dbu))
    return region


def dbu_box(rect: Rect, dbu: float = DBU) -> db.Box:
    """A rectangle in um as a box in database units."""
    return db.Box(int(round(rect.x0 / dbu)), int(round(rect.y0 / dbu)), int(round(rect.x1 / dbu)),
                  int(round(rect.y1 / dbu)))


def span(rects: list[Rect]) -> float:
    """Width plus height of the box round a net's terminals, by which the blocks order their nets, shortest
    first."""
    if not rects:
        return 0.0
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box.width + box.height
