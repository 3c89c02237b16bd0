"""Capacitor group centroid check.

Each capm polygon is one unit. Units lie in one array when a chain of units joins them
with no step wider than GAP from one unit's edge to the next, so a block with several
arrays and Cboot banks falls apart into those arrays. Nets are extracted over the sky130
stack from met1 to met4, where via3 joins met3 to met4 away from capm and joins capm to
met4 over it, and a unit's group is the net of the met3 plate under it within its own
array, named by the labels on that net. A group passes when the mean of its unit centres
lies within 0.01 um of the centre of its array's bounding box. An array whose units all
sit on one plate net holds no ratio, so its centroid is reported and not judged.
"""

from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from resin.checks.gds import layer_index, region

LIMIT = 0.01

# Edge-to-edge spacing, in um, up to which two units belong to one array. Inside the
# sampler's arrays units stand at most 9.2 um apart (a routed array's gapped column), while
# the closest two separate arrays (the Cboot banks of the two bootstraps) stand 31.05 um
# apart, so 20 um sits well clear of both.
GAP = 20.0

METALS = ("met1", "met2", "met3", "met4")
LABEL_PURPOSES = ("label", "pin", "drawing")


@dataclass
class Group:
    name: str
    units: int
    error: float
    problems: list = field(default_factory=list)
    judged: bool = True

    @property
    def off_centre(self) -> bool:
        return self.judged and self.error > LIMIT + 1e-9

    @property
    def passed(self) -> bool:
        return not self.problems and not self.off_centre


@dataclass
class Array:
    centre: db.DPoint
    units: int
    groups: list
    problems: list = field(default_factory=list)
    box: db.DBox | None = None

    @property
    def bank(self) -> bool:
        """Every unit on one plate net, as in a Cboot, so there is no ratio to hold."""
        return len(self.groups) == 1

    @property
    def worst(self) -> Group | None:
        return max((g for g in self.groups if g.judged), key=lambda g: g.error, default=None)

    @property
    def passed(self) -> bool:
        return not self.problems and all(g.passed for g in self.groups)


@dataclass
class Capacitors:
    """Every MIM array of one cell, and the label problems that belong to no single array."""

    arrays: list
    problems: list = field(default_factory=list)
    widest_step: float | None = None    # um, the widest step that holds one array together
    closest: float | None = None        # um, the least spacing of two arrays

    @property
    def units(self) -> int:
        return sum(a.units for a in self.arrays)

    @property
    def passed(self) -> bool:
        return not self.problems and all(a.passed for a in self.arrays)


def _texts(layout: db.Layout, top: db.Cell, index: int):
    """Every text on one layer through the hierarchy, with its place in top and the depth of
    the cell that holds it (0 for top itself)."""
    found = top.begin_shapes_rec(index)
    found.shape_flags = db.Shapes.STexts
    while not found.at_end():
        text = found.shape().dtext.transformed(found.dtrans())
        yield text.string, db.DPoint(text.x, text.y), len(found.path())
        found.next()


def spacing(a: db.Box, b: db.Box) -> float:
    """Edge-to-edge distance of two boxes in database units, 0 where they touch or overlap."""
    dx = max(0, max(a.left, b.left) - min(a.right, b.right))
    dy = max(0, max(a.bottom, b.bottom) - min(a.top, b.top))
    return math.hypot(dx, dy)


def cluster(boxes: list, gap: int) -> list[list[int]]:
    """Indices of boxes in chains with no step wider than gap, the chains ordered by their
    west edge and then by their south edge."""
    parent = list(range(len(boxes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    order = sorted(range(len(boxes)), key=lambda i: boxes[i].left)
    for k, i in enumerate(order):
        for j in order[k + 1:]:
            if boxes[j].left - boxes[i].right > gap:
                break
            if spacing(boxes[i], boxes[j]) <= gap:
                parent[root(j)] = root(i)

    chains = defaultdict(list)
    for i in range(len(boxes)):
        chains[root(i)].append(i)

    def corner(chain):
        return (min(boxes[i].left for i in chain), min(boxes[i].bottom for i in chain))
    return sorted(chains.values(), key=corner)


def widest_step(boxes: list, chain: list) -> float:
    """The widest step a cluster needs to hold together (the longest edge of its minimum
    spanning tree), in database units."""
    best = {i: spacing(boxes[chain[0]], boxes[i]) for i in chain[1:]}
    widest = 0.0
    while best:
        nearest = min(best, key=best.get)
        widest = max(widest, best.pop(nearest))
        for i in best:
            best[i] = min(best[i], spacing(boxes[nearest], boxes[i]))
    return widest


def least_spacing(boxes: list, chains: list) -> float | None:
    """The least spacing of two boxes in different clusters, in database units."""
    found = None
    for k, chain in enumerate(chains):
        for other in chains[k + 1:]:
            for i in chain:
                for j in other:
                    d = spacing(boxes[i], boxes[j])
                    found = d if found is None else min(found, d)
    return found


def find_arrays(layout: db.Layout, top: db.Cell, tech, gap: float = GAP) -> Capacitors | None:
    """The capm arrays of top with their groups, or None when the cell holds no capm."""
    if region(layout, top, tech, "capm").is_empty():
        return None

    # work on a flat copy, so that every net and label lives in one circuit
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    cell.copy_tree(top)
    cell.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    met1, via1, met2, via2, met3, via3, met4, capm = (
        l2n.make_polygon_layer(layer_index(flat, tech, name), name)
        for name in ("met1", "via", "met2", "via2", "met3", "via3", "met4", "capm"))
    via3_capm = via3 & capm
    via3_plain = via3 - capm
    l2n.register(via3_capm, "via3_capm")
    l2n.register(via3_plain, "via3_plain")

    for layer in (met1, via1, met2, via2, met3, via3_plain, met4, capm, via3_capm):
        l2n.connect(layer)
    l2n.connect(met1, via1)
    l2n.connect(via1, met2)
    l2n.connect(met2, via2)
    l2n.connect(via2, met3)
    l2n.connect(met3, via3_plain)
    l2n.connect(via3_plain, met4)
    l2n.connect(capm, via3_capm)
    l2n.connect(via3_capm, met4)
    l2n.extract_netlist()

    problems = []
    dbu = flat.dbu

    # Labels on met1 to met4. A net takes the names of its labels in the shallowest cell that
    # labels it, as a netlister does, so the block's xboot_p_bottom names the Cboot plates
    # and the bootstrap cell's own bottom label does not.
    labels = defaultdict(lambda: defaultdict(set))
    metals = dict(zip(METALS, (met1, met2, met3, met4)))
    for metal, layer in metals.items():
        for purpose in LABEL_PURPOSES:
            for text, at, depth in _texts(layout, top, layer_index(layout, tech, metal, purpose)):
                net = l2n.probe_net(layer, at)
                if net is None:
                    problems.append(f"label {text} at {at.x:.3f} {at.y:.3f} um lies on no {metal}")
                else:
                    labels[net.cluster_id][depth].add(text)
    names = {net_id: found[min(found)] for net_id, found in labels.items()}

    # units, split into arrays
    units = list(region(flat, cell, tech, "capm").each_merged())
    boxes = [unit.bbox() for unit in units]
    chains = cluster(boxes, round(gap / dbu))

    plates = {}
    arrays, members = [], []
    for chain in chains:
        area = boxes[chain[0]]
        for i in chain[1:]:
            area = area + boxes[i]
        centre = area.center().to_dtype(dbu)
        array_problems = []
        groups = defaultdict(list)
        for i in chain:
            middle = boxes[i].center().to_dtype(dbu)
            net = l2n.probe_net(met3, middle)
            if net is None:
                array_problems.append(f"capm unit at {middle.x:.3f} {middle.y:.3f} um has no met3 plate under its centre")
                continue
            if net.cluster_id not in plates:
                plates[net.cluster_id] = l2n.shapes_of_net(net, met3, True)
            if not (db.Region(units[i]) - plates[net.cluster_id]).is_empty():
                array_problems.append(f"capm unit at {middle.x:.3f} {middle.y:.3f} um reaches past its met3 plate")
            groups[net.cluster_id].append(middle)
        arrays.append(Array(centre, len(chain), [], array_problems, area.to_dtype(dbu)))
        members.append(groups)

    # A name is judged against plate nets, not groups, because one net such as the
    # dummies' vss may hold a group in each of several arrays.
    nets_named = defaultdict(set)
    for groups in members:
        for net_id in groups:
            labels = sorted(names.get(net_id, ()))
            nets_named[",".join(labels)].add(net_id)

    # one group per plate net in each array
    for array, groups in zip(arrays, members):
        judged = len(groups) > 1
        centre = array.centre
        for net_id, centres in groups.items():
            labels = sorted(names.get(net_id, ()))
            name = ",".join(labels) or "?"
            mean_x = sum(p.x for p in centres) / len(centres)
            mean_y = sum(p.y for p in centres) / len(centres)
            error = math.hypot(mean_x - centre.x, mean_y - centre.y)
            group_problems = []
            if not labels:
                group_problems.append("unnamed group, no label on its met3 plate net")
            elif len(labels) > 1:
                group_problems.append(f"one plate net carries {len(labels)} names")
            if labels and len(nets_named[name]) > 1:
                group_problems.append(f"name {name} labels {len(nets_named[name])} separate plate nets")
            array.groups.append(Group(name, len(centres), error, group_problems, judged))
        array.groups.sort(key=lambda g: g.name)
    closest = least_spacing(boxes, chains)
    return Capacitors(arrays, problems, max(widest_step(boxes, chain) for chain in chains) * dbu,
                      None if closest is None else closest * dbu)
