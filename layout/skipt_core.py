# SKIPT core layout

import argparse
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "boundary": (235, 4),
}
PIN, LABEL = 16, 5

# Sizes in nm, on the 5 nm grid
SD = 290             # source or drain column between two gates
TRACK = 460          # pitch of the met2 tracks, 300 wide
HEAD = 2080          # contact head of a high-po resistor
LEG_GAP = 650        # between the legs of a folded resistor
SLOT = 700           # pitch of the met3 trunks, 400 wide
CHANNEL = 3900       # first trunk slot, right of the two supply trunks


def nm(microns):
    return int(round(microns * 200)) * 5


def slot(number):
    return CHANNEL + number * SLOT


class Chip:
    """The top cell, and the tracks and rails that trunks join."""

    def __init__(self, name, rows_x):
        self.rows_x = rows_x  # left end of every row
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.tracks = {}  # net: [Track]
        self.rails = {}   # net: [(y, left, right)]
        self.trunks = {}  # net: (x, low, high)
        self.guarded = set()  # nets whose tracks and trunks keep away from their neighbours
        self.channel = set()  # nets whose tracks run out to the channel
        self.last_row = None

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def label(self, text, layer, x, y, pin=False):
        number = LAYERS[layer][0]
        if pin:
            self.cell.shapes(self.layout.layer(number, PIN)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
        self.cell.shapes(self.layout.layer(number, PIN if pin else LABEL)).insert(db.Text(text, x, y))

    def via1(self, x, y):
        self.rect("via1", x - 75, y - 75, x + 75, y + 75)

    def via2(self, x, y):
        self.rect("via2", x - 100, y - 100, x + 100, y + 100)

    def via3(self, x, y):
        self.rect("via3", x - 100, y - 100, x + 100, y + 100)

    def stack(self, x, y):
        """met1 up to met3 at one point."""
        self.via1(x, y)
        self.rect("met2", x - 185, y - 150, x + 185, y + 150)
        self.via2(x, y)
        self.rect("met3", x - 200, y - 200, x + 200, y + 200)

    def track(self, net, y, left, right):
        self.tracks.setdefault(net, []).append(Track(net, y, left, right))

    def rail(self, net, y, left, right):
        self.rails.setdefault(net, []).append((y, left, right))

    def trunk(self, net, x, width=400):
        """A vertical met3 line at x joining every track and rail of the net, each drawn out to it."""
        ys = []
        for track in self.tracks.get(net, []):
            track.reach(x)
            self.via2(x, track.y)
            ys.append(track.y)
        for y, left, right in self.rails.get(net, []):
            reach = width // 2 + 300
            self.rect("met1", min(left, x - reach), y - 145, max(right, x + reach), y + 145)
            for offset in range(-(width // 2) + 200, width // 2 - 199, 700) if width > 400 else [0]:
                self.stack(x + offset, y)
            ys.append(y)
        if not ys:
            raise ValueError(f"{net} has no track or rail to join")
        self.rect("met3", x - width // 2, min(ys) - 300, x + width // 2, max(ys) + 300)
        self.trunks[net] = (x, min(ys), max(ys))

    def pin(self, net, inner=False):
        """Label a net on its trunk, or on its one track, as a port or as an inner net that benches probe."""
        if net in self.trunks:
            x, low, high = self.trunks[net]
            self.label(net, "met3", x, (low + high) // 10 * 5, pin=not inner)
        else:
            track = self.tracks[net][0]
            self.label(net, "met2", (track.left + track.right) // 10 * 5, track.y, pin=not inner)

    def finish(self):
        for tracks in self.tracks.values():
            for track in tracks:
                self.rect("met2", track.left - 185, track.y - 150, track.right + 185, track.y + 150)
        box = self.cell.bbox()
        self.rect("boundary", box.left, box.bottom, box.right, box.top)


class Track:
    def __init__(self, net, y, left, right):
        self.net, self.y, self.left, self.right = net, y, left, right

    def reach(self, x):
        self.left, self.right = min(self.left, x), max(self.right, x)


class Row:
    """Devices on one baseline: gates contacted below it, drains and sources above it, a tap rail on top.

    Each gate net gets a met2 track under the row and each drain or source net one over the devices,
    or over their tops in a high row. Nets whose tracks do not overlap share a height. Columns on the
    rail net run straight up to the rail. A row of kind "dn" holds islands, each an isolated p-well in
    its own deep n-well, whose tap rail carries the island's body net.
    """

    def __init__(self, chip, kind, rail=None, high=False):
        self.chip, self.kind, self.rail = chip, kind, rail or {"n": "VSS", "r": "VSS", "p": "VDD"}.get(kind)
        self.high = high or kind == "r"  # tracks over the devices' tops, under the rail
        self.pull = {}  # (zone, net): x of the net's trunk, which its track must reach
        self.items, self.islands = [], []
        self.cursor = chip.rows_x
        self.top_nets, self.bottom_nets = [], []
        self.inner = set()  # series nodes between two fingers, which need no track

    # Devices

    def island(self, body, at=0):
        """Start an island, 6.34 um of deep n-well spacing after the last one, and at least at um along."""
        self.cursor += 2000 if not self.islands else 8800
        self.at(at)
        self.islands.append({"body": body, "left": self.cursor - 200})

    def mos(self, fingers, l, w, dummies=True, gap=400, contact="middle", inner=()):
        """fingers: [(gate, left, right)], left to right, each flipped where that lets it share a column.

        A break in the diffusion starts a new strip. With dummies, the group gets a dummy finger at
        either end (or at the "left" or "right" one) whose terminals are all on one net, so that it is
        dropped from the netlist. A gate is contacted at the middle of its poly bar, or at its left or
        right end where its track leaves. Columns on the inner nets, each shared by the two fingers of
        a series pair, stay on li.
        """
        self.inner |= set(inner)
        strips, current = [], []
        for gate, left, right in fingers:
            if current and current[-1][2] != left:
                if current[-1][2] == right and left != right:
                    left, right = right, left
                elif len(current) == 1 and current[0][1] in (left, right):
                    current[0][1], current[0][2] = current[0][2], current[0][1]
                    if current[-1][2] == right:
                        left, right = right, left
                else:
                    strips.append(current)
                    current = []
            current.append([gate, left, right])
        strips.append(current)
        if dummies:
            # A dummy shares the end column only where that is a supply or the body; on a signal
            # net its gate and junction would load the node, so it stands on its own diffusion.
            # In an island it is tied to the body alone: Magic hands the diffusion of the VDD taps
            # to an NMOS with every terminal on VDD, which there would put that junction on the body.
            quiet = {self.islands[-1]["body"]} if self.islands else {"VDD", "VSS", self.rail}
            first, last = strips[0][0][1], strips[-1][-1][2]
            if dummies != "right" and first in quiet:
                strips[0].insert(0, ["dummy", first, first])
            elif dummies != "right":
                strips.insert(0, [["dummy", self._quiet(), self._quiet()]])
            if dummies != "left" and last in quiet:
                strips[-1].append(["dummy", last, last])
            elif dummies != "left":
                strips.append([["dummy", self._quiet(), self._quiet()]])
        first = len(self.items)
        for strip in strips:
            self._strip(strip, nm(l), nm(w), contact)
            self.cursor += gap

        # Join the poly of neighbouring strips that share a gate net, so that one contact serves them all.
        runs = []
        for previous, item in zip([None] + self.items[first:-1], self.items[first:]):
            for at, group in enumerate(item["groups"]):
                last = runs[-1][-1] if runs else None
                if (at == 0 and previous and last and last[0] is previous and last[1] is previous["groups"][-1]
                        and not group["tied"] and not last[1]["tied"] and group["net"] == last[1]["net"]):
                    item["bridge"] = previous
                    runs[-1].append((item, group))
                else:
                    runs.append([(item, group)])
        for run in runs:
            pick = {"left": 0, "right": len(run) - 1}.get(contact, len(run) // 2)
            for at, (item, group) in enumerate(run):
                group["contact"] = at == pick

    def _quiet(self):
        return self.islands[-1]["body"] if self.islands else self.rail

    def _strip(self, fingers, l, w, contact):
        columns = [fingers[0][1]] + [finger[2] for finger in fingers]
        groups = []
        for at, finger in enumerate(fingers):
            tied = finger[0] == "dummy"
            if tied:
                finger[0] = columns[0] if at == 0 else columns[-1]
            if groups and groups[-1]["net"] == finger[0] and not groups[-1]["tied"] and not tied:
                groups[-1]["last"] = at
            else:
                groups.append({"net": finger[0], "first": at, "last": at, "tied": tied})
        pitch = l + SD
        self.items.append({"type": "mos", "x": self.cursor, "l": l, "w": w, "columns": columns, "groups": groups,
                           "pitch": pitch, "island": len(self.islands) - 1, "contact": contact})
        self.cursor += len(fingers) * pitch + SD
        for net in columns:
            if not (self.islands and net == self.islands[-1]["body"]) and net not in self.inner:
                self._use(self.top_nets, net)
        for group in groups:
            if not group["tied"]:
                self._use(self.bottom_nets, group["net"])

    def resistor(self, segments, w, ends, legs=1, dummies=0, gap=480):
        """segments: lengths in series, side by side; ends: (first net, last net).

        A segment of several legs is one device folded into a serpentine, whose leg length makes
        Magic's measure (area over width, less half a square at each corner) equal its length.
        The first end is at the bottom; the last is at the top after an odd number of legs in all.
        In a row that is not high, the ends at the bottom join the drain tracks or the rail.
        Dummy strips of the first segment's length go at both ends, with both heads on the rail.
        """
        if legs > 1 and (len(segments) > 1 or dummies):
            raise ValueError("only single resistors are folded")
        w = nm(w)
        strips, first = [], self.cursor
        lengths = [segments[0]] * dummies + list(segments) + [segments[0]] * dummies
        for at, length in enumerate(lengths):
            dummy = at < dummies or at >= dummies + len(segments)
            bridges = legs - 1
            leg = (nm(length) - bridges * (LEG_GAP - w)) // legs // 5 * 5
            strips.append({"x": self.cursor, "leg": leg, "legs": legs, "dummy": dummy})
            self.cursor += legs * (w + LEG_GAP) - LEG_GAP + gap
        self.cursor += 2000 - gap
        self.items.append({"type": "res", "x": first, "w": w, "strips": strips, "ends": ends})
        top_end = (len(segments) * legs) % 2 == 1
        for net, top in ((ends[0], False), (ends[1], top_end)):
            if top or not self.high:
                self._use(self.top_nets, net)
            else:
                self._use(self.bottom_nets, net, always=True)

    def mim(self, w, l, top_net, bottom_net=None, pad_left=False):
        """A MIM plate with its top plate led out on met4 to a pad at one side, and its bottom plate on the
        rail or on a track below, at the other side."""
        bottom_net = bottom_net or self.rail
        x = self.cursor + (2300 if pad_left else 900)
        self.items.append({"type": "mim", "x": x, "w": nm(w), "l": nm(l), "net": top_net, "bottom": bottom_net,
                           "pad_left": pad_left})
        self._use(self.top_nets, top_net)
        if bottom_net != self.rail:
            self._use(self.bottom_nets, bottom_net, always=True)
        self.cursor = x + nm(w) + (1400 if pad_left else 4100)

    def space(self, microns):
        self.cursor += nm(microns)

    def at(self, microns):
        """Go on at least this far from the left end of the row, to line a device up with the rows around it."""
        self.cursor = max(self.cursor, self.chip.rows_x + nm(microns))

    def _use(self, nets, net, always=False):
        if (net != self.rail or self.kind == "dn" or always) and net not in nets:
            nets.append(net)

    # Drawing

    def draw(self, bottom):
        """Draw the row with its lowest shape near bottom, and return its top."""
        chip = self.chip
        previous = chip.last_row
        if previous and {previous.kind, self.kind} == {"p", "dn"}:
            bottom += 3500  # a deep n-well keeps 4.5 um from any n-well but its own ring
        tall = max(self._height(item) for item in self.items)
        first_track = (tall if self.high else 0) + 350

        # Guarded nets take the tracks nearest the devices, which keeps their columns short.
        for nets in (self.top_nets, self.bottom_nets):
            nets.sort(key=lambda net: net not in chip.guarded)
        spans = self._dry_spans()
        for (zone, net), x in self.pull.items():
            low, high = spans[zone, net]
            spans[zone, net] = min(low, x), max(high, x)
        top_slots, top_span = self._slots(self.top_nets, "top", spans)
        bottom_slots, bottom_span = self._slots(self.bottom_nets, "bottom", spans)
        # A poly resistor keeps 0.48 um from the tap rail's diffusion
        resistors = any(item["type"] == "res" for item in self.items)
        above = max(tall + (800 if self.kind == "r" else 650 if resistors else 500), first_track + top_span)
        below = 500 + max(bottom_span - TRACK, 0)

        # Latch-up rules want every diffusion within 15 um of a tap, so a tall row gets a second rail under its gate tracks.
        lower_rail = self.kind in ("n", "p") and above > 14000
        y0 = self.y0 = bottom + (max(below, 2330) if self.kind == "dn" else below + 600 * lower_rail)
        self.gate_y = {net: y0 - 340 - offset for net, offset in bottom_slots.items()}
        self.track_y = {net: y0 + first_track + offset for net, offset in top_slots.items()}
        rail_y = self.rail_y = y0 + above

        # Each island's p-well stops above its own devices, because the p-well over the deep n-well
        # loads the body net with 0.12 fF/um2.
        self.island_rails = {}
        for at in range(len(self.islands)):
            own = max(self._height(item) for item in self.items if item["island"] == at)
            self.island_rails[at] = y0 + max(own + 500, first_track + top_span)
        self.spans = {}
        if lower_rail:
            y = y0 - below - 445
            self._tap(chip.rows_x - 200, self.cursor, y, "psdm" if self.kind == "n" else "nsdm")
            chip.rail(self.rail, y, chip.rows_x - 200, self.cursor)
            if self.kind == "p":
                chip.rect("nwell", chip.rows_x - 380, y - 325, self.cursor + 180, y0)

        transistors = [item for item in self.items if item["type"] == "mos"]
        if transistors:
            implant = "psdm" if self.kind == "p" else "nsdm"
            for island in range(-1, len(self.islands)):
                members = [item for item in transistors if item["island"] == island]
                if members:
                    right = max(item["x"] + (len(item["columns"]) - 1) * item["pitch"] + SD for item in members)
                    top = max(item["w"] for item in members)
                    chip.rect(implant, members[0]["x"] - 125, y0 - 125, right + 125, y0 + top + 125)
        for item in self.items:
            getattr(self, "_draw_" + item["type"])(item)
        if self.kind == "dn":
            top = self._draw_islands()
        else:
            left, right = chip.rows_x - 200, self.cursor
            self._tap(left, right, rail_y, "psdm" if self.kind in ("n", "r") else "nsdm")
            chip.rail(self.rail, rail_y, left, right)
            if self.kind == "p":
                chip.rect("nwell", left - 180, y0 - 180, right + 180, rail_y + 325)
                previous = chip.last_row
                if previous and previous.kind == "p":
                    chip.rect("nwell", left - 180, previous.top - 200, max(right, previous.cursor) + 180, y0)
            top = rail_y + 145 + (180 if self.kind == "p" else 125)
        for (zone, net), (low, high) in self.spans.items():
            x = self.pull.get((zone, net), low)
            chip.track(net, (self.gate_y if zone == "bottom" else self.track_y)[net], min(low, x), max(high, x))
        self.top = top
        chip.last_row = self
        return top

    def anchors(self, level):
        """Where the trunks can join this row: (net, level, left, right, fixed) for each track and body
        rail. Levels count up through the rows by four: gate tracks, a MIM's plate, drain tracks, rails."""
        found = [(net, level + (0 if zone == "bottom" else 2), low, high, False)
                 for (zone, net), (low, high) in self._dry_spans().items()]
        for at, island in enumerate(self.islands):
            left, right = self._island_span(at)
            found.append((island["body"], level + 3, left + 500, right - 500, True))
        return found

    def obstacles(self, level):
        """The met3 of each MIM that other trunks keep clear of: (left, right, low, high, its own net).
        Other met3 keeps 1.34 um from the capm (capm.11), 1.2 um from the bottom plate."""
        found = []
        for item in self.items:
            if item["type"] == "mim":
                x, w = item["x"], item["w"]
                plate = (x - 1100, x + w + 1800) if item["pad_left"] else (x - 1800, x + w + 1100)
                pad_x = x - 1700 if item["pad_left"] else x + w + 1700
                found.append((*plate, level, level + 2, item["bottom"]))
                found.append((pad_x - 300, pad_x + 300, level + 2, level + 2, item["net"]))
        return found

    def _island_span(self, at):
        members = [item for item in self.items if item["island"] == at]
        right = max(item["x"] + (len(item["columns"]) - 1) * item["pitch"] + SD for item in members) + 200
        return self.islands[at]["left"], right

    def _dry_spans(self):
        """The x-span of each net's track in each zone, from drawing the items into a scratch cell."""
        real, self.chip = self.chip, Chip("dry", self.chip.rows_x)
        self.y0 = self.rail_y = 0
        self.gate_y = {net: 0 for net in self.bottom_nets}
        self.track_y = {net: 0 for net in self.top_nets}
        self.island_rails = {at: 0 for at in range(len(self.islands))}
        self.spans = {}
        for item in self.items:
            getattr(self, "_draw_" + item["type"])(item)
        self.chip = real
        return self.spans

    def _slots(self, nets, zone, spans):
        """Track offsets, and the span of the tracks used.

        A net takes the lowest track whose nets' spans it does not meet, with room for a trunk to pull
        it 1.5 um further. A guarded net also keeps an empty track from any net that runs beside it.
        The supplies and bias lines run out to the channel, so nothing shares a track on their left.
        """
        def reach(net):
            low, high = spans.get((zone, net), (0, 0))
            return (-10**9 if net in self.chip.channel else low - 1500), high + 1500

        def meets(net, other):
            (low, high), (other_low, other_high) = reach(net), reach(other)
            return low < other_high and other_low < high

        guarded = self.chip.guarded
        taken, offsets = [], {}
        for net in nets:
            at = 0
            while True:
                here = taken[at] if at < len(taken) else []
                beside = [other for near in (at - 1, at + 1) if 0 <= near < len(taken) for other in taken[near]]
                if not any(meets(net, other) for other in here) and not any(
                        meets(net, other) for other in beside if net in guarded or other in guarded):
                    break
                at += 1
            while len(taken) <= at:
                taken.append([])
            taken[at].append(net)
            offsets[net] = at * TRACK
        return offsets, len(taken) * TRACK

    def _reach(self, zone, net, x):
        low, high = self.spans.get((zone, net), (x, x))
        self.spans[zone, net] = (min(low, x), max(high, x))

    def _tap(self, left, right, y, implant):
        chip = self.chip
        chip.rect("tap", left, y - 145, right, y + 145)
        chip.rect(implant, left - 125, y - 270, right + 125, y + 270)
        for x in range(left + 130, right - 299, 340):
            chip.rect("licon", x, y - 85, x + 170, y + 85)
        chip.rect("li", left, y - 85, right, y + 85)
        for x in range(left + 130, right - 299, 360):
            chip.rect("mcon", x, y - 85, x + 170, y + 85)
        chip.rect("met1", left, y - 145, right, y + 145)

    def _draw_islands(self):
        """Each island: its body tap, then a ring of n-well over the deep n-well's edge, tapped to VDD.

        The body joins its trunk on the tap rail, with no track of its own.
        """
        chip, y0 = self.chip, self.y0
        inner_bottom, inner_top = y0 - 600, self.rail_y + 645
        ring_y = inner_top + 1030 - 315
        rings = []
        for at, island in enumerate(self.islands):
            (left, right), rail_y = self._island_span(at), self.island_rails[at]
            self._tap(left, right, rail_y, "psdm")
            chip.rail(island["body"], rail_y, left, right)
            inner = (left - 200, inner_bottom, right + 200, rail_y + 645)
            well = (inner[0] - 1030, inner[1] - 1030, inner[2] + 1030, inner_top + 1030)
            chip.rect("dnwell", *well)
            outer = (well[0] - 400, well[1] - 400, well[2] + 400, well[3] + 400)
            for box in ((outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
                        (outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3])):
                chip.rect("nwell", *box)
            self._tap(outer[0] + 400, outer[2] - 400, ring_y, "nsdm")
            rings.append((outer[0] + 400, outer[2] - 400))
        for (_, right), (left, _) in zip(rings, rings[1:]):
            chip.rect("met1", right, ring_y - 145, left, ring_y + 145)
        chip.rail("VDD", ring_y, rings[0][0], rings[-1][1])
        return inner_top + 1030 + 400

    def _height(self, item):
        if item["type"] == "mos":
            return item["w"] + 130
        if item["type"] == "res":
            return max(strip["leg"] + HEAD * (1 + strip["legs"] % 2) for strip in item["strips"])
        return item["l"] - 800

    def _draw_mos(self, item):
        chip, y0, l, w, pitch, x0 = self.chip, self.y0, item["l"], item["w"], item["pitch"], item["x"]
        fingers = len(item["columns"]) - 1
        x_end = x0 + fingers * pitch + SD
        chip.rect("diff", x0, y0, x_end, y0 + w)
        chip.rect("npc", x0, y0 - 510, x_end, y0 - 140)
        for at in range(fingers):
            gx = x0 + SD + at * pitch
            chip.rect("poly", gx, y0 - 490, gx + l, y0 + w + 130)

        # contacts down each column
        count = max(1, (w - 260 - 170) // 340 + 1)
        span = count * 340 - 170
        first = y0 + (w - span) // 10 * 5
        li_low, li_high = first - 95, first + span + 95
        mcons = max(1, (li_high - li_low - 170) // 360 + 1)
        mcon_first = li_low + (li_high - li_low - (mcons * 360 - 190)) // 10 * 5
        met_low, met_high = mcon_first - 60, mcon_first + mcons * 360 - 190 + 60
        body = self.islands[item["island"]]["body"] if self.kind == "dn" else None
        for at, net in enumerate(item["columns"]):
            cx = x0 + at * pitch + 145
            for k in range(count):
                chip.rect("licon", cx - 85, first + k * 340, cx + 85, first + k * 340 + 170)
            chip.rect("li", cx - 85, li_low, cx + 85, li_high)
            if net in self.inner:
                continue
            on_rail = net == self.rail and self.kind != "dn" or net == body
            y = self.island_rails.get(item["island"], self.rail_y) if on_rail else self.track_y[net]
            # On a tall finger met1 covers only the stretch by its via, and li carries the current
            # along the rest, which keeps the columns of neighbouring nets from coupling their whole length.
            tied_end = at in (0, len(item["columns"]) - 1) and any(g["tied"] for g in item["groups"])
            if w > 4000 and not tied_end:
                middle = min(max(y, met_low + 500), met_high - 500)
                used = [k for k in range(mcons) if abs(mcon_first + k * 360 + 85 - middle) <= 540] or [mcons - 1]
            else:
                used = range(mcons)
            for k in used:
                chip.rect("mcon", cx - 85, mcon_first + k * 360, cx + 85, mcon_first + k * 360 + 170)
            bottom, top = mcon_first + min(used) * 360 - 60, mcon_first + max(used) * 360 + 230
            if tied_end:
                bottom = met_low
            if not on_rail:
                chip.via1(cx, y)
                self._reach("top", net, cx)
            top, bottom = max(top, y + (0 if on_rail else 160)), min(bottom, y - (0 if on_rail else 160))
            chip.rect("met1", cx - 130, bottom, cx + 130, top)

        # gate contacts, one a group or a run of bridged groups
        if "bridge" in item:
            previous = item["bridge"]
            chip.rect("poly", previous["x"] + SD + (len(previous["columns"]) - 2) * previous["pitch"] + previous["l"],
                      y0 - 490, x0 + SD, y0 - 110)
        for group in item["groups"]:
            left = x0 + SD + group["first"] * pitch
            right = x0 + SD + group["last"] * pitch + l
            if not group["contact"]:
                chip.rect("poly", left, y0 - 490, right, y0 - 110)
                continue
            if right - left < 270:
                # A short gate is widened for its contact, a dummy's only outwards, away from its neighbour.
                if group["tied"]:
                    left, right = (right - 270, right) if group["first"] == 0 else (left, left + 270)
                else:
                    middle = (left + right) // 10 * 5
                    left, right = middle - 135, middle + 135
            gx = (left + right) // 10 * 5
            if not group["tied"] and right - left > 1000 and item["contact"] != "middle":
                gx = left + 135 if item["contact"] == "left" else right - 135
            chip.rect("poly", left, y0 - 490, right, y0 - 110)
            chip.rect("licon", gx - 85, y0 - 410, gx + 85, y0 - 240)
            chip.rect("li", gx - 115, y0 - 490, gx + 115, y0 - 160)
            chip.rect("mcon", gx - 85, y0 - 410, gx + 85, y0 - 240)
            if group["tied"]:
                cx = x0 + 145 if group["first"] == 0 else x_end - 145
                chip.rect("met1", min(cx, gx) - 130, y0 - 470, max(cx, gx) + 130, y0 - 180)
                chip.rect("met1", cx - 130, y0 - 470, cx + 130, met_low + 10)
            else:
                y = self.gate_y[group["net"]]
                chip.rect("met1", gx - 130, y - 160, gx + 130, y0 - 180)
                chip.via1(gx, y)
                self._reach("bottom", group["net"], gx)

    def _draw_mim(self, item):
        chip, x, w, l, rail_y = self.chip, item["x"], item["w"], item["l"], self.rail_y
        y = self.y0 - 1000
        chip.rect("capm", x, y, x + w, y + l)
        if item["pad_left"]:
            chip.rect("met3", x - 200, y - 200, x + w + 900, y + l + 200)
            tab_x, pad_x = x + w + 500, x - 1700
        else:
            chip.rect("met3", x - 900, y - 200, x + w + 200, y + l + 200)
            tab_x, pad_x = x - 500, x + w + 1700
        if item["bottom"] == self.rail:
            chip.stack(tab_x, rail_y)
            chip.rect("met3", tab_x - 200, y + l, tab_x + 200, rail_y)
        else:
            tab_y = self.gate_y[item["bottom"]]
            chip.rect("met3", tab_x - 200, tab_y - 200, tab_x + 200, y)
            chip.via2(tab_x, tab_y)
            self._reach("bottom", item["bottom"], tab_x)

        # Contact the top plate along one met4 spine down its middle, out to a pad clear of the bottom plate.
        # Magic counts met4 over the bottom plate as wiring capacitance besides the MIM itself, though
        # the top plate screens it, so the spine keeps that figure to a few fF.
        pad_y, spine = self.track_y[item["net"]], x + w // 10 * 5
        chip.rect("met4", spine - 300, y + 195, spine + 300, pad_y + 300)
        for vy in range(y + 500, y + l - 499, 1000):
            chip.via3(spine, vy)
        chip.rect("met4", min(spine, pad_x) - 300, pad_y - 300, max(spine, pad_x) + 300, pad_y + 300)
        chip.via3(pad_x, pad_y)
        chip.rect("met3", pad_x - 300, pad_y - 300, pad_x + 300, pad_y + 300)
        chip.via2(pad_x, pad_y)
        self._reach("top", item["net"], pad_x)

    def _draw_res(self, item):
        chip, w, y0, rail_y = self.chip, item["w"], self.y0, self.rail_y
        strips = item["strips"]
        left = strips[0]["x"]
        right = strips[-1]["x"] + strips[-1]["legs"] * (w + LEG_GAP) - LEG_GAP
        length = self._height(item)
        grow = max(200, (1270 - (right - left) + 1) // 2 // 5 * 5 + 5)
        chip.rect("rpm", left - grow, y0 - 200, right + grow, y0 + length + 200)
        chip.rect("psdm", left - grow, y0 - 200, right + grow, rail_y - 145)
        chip.rect("npc", left - 95, y0 - 95, right + 95, y0 + length + 95)
        heads = []
        for strip in strips:
            legs, leg = strip["legs"], strip["leg"]
            top = y0 + HEAD + leg
            for at in range(legs):
                x = strip["x"] + at * (w + LEG_GAP)
                low_head = at == 0 or (at == legs - 1 and legs % 2 == 0)
                high_head = at == legs - 1 and legs % 2 == 1
                chip.rect("poly", x, y0 if low_head else y0 + HEAD, x + w, top + HEAD * high_head)
                chip.rect("polyres", x, y0 + HEAD, x + w, top)
                for head, base, sign in ((low_head, y0, 1), (high_head, top + HEAD, -1)):
                    if head:
                        self._head(x, w, base, sign)
                if at < legs - 1:
                    y = top - w if at % 2 == 0 else y0 + HEAD
                    chip.rect("poly", x, y, x + 2 * w + LEG_GAP, y + w)
                    chip.rect("polyres", x, y, x + 2 * w + LEG_GAP, y + w)
            first_x = strip["x"] + w // 2
            last_x = strip["x"] + (legs - 1) * (w + LEG_GAP) + w // 2
            if strip["dummy"]:
                chip.rect("met1", strip["x"] - 5, y0 + 30, strip["x"] + w + 5, rail_y)
            else:
                heads.append((first_x, last_x, top + HEAD if legs % 2 else y0))

        # series links, alternately over the top and under the bottom
        for at in range(len(heads) - 1):
            (_, xa, top_a), (xb, _, _) = heads[at], heads[at + 1]
            if at % 2 == 0:
                chip.rect("met1", xa - 130, top_a - 600, xb + 130, top_a - 30)
            else:
                chip.rect("met1", xa - 130, y0 + 30, xb + 130, y0 + 600)

        last_top = (len(heads) * strips[-1]["legs"]) % 2 == 1
        ends = [(heads[0][0], y0, item["ends"][0], "bottom"),
                (heads[-1][1], heads[-1][2] if last_top else y0, item["ends"][1], "top" if last_top else "bottom")]
        for cx, edge, net, side in ends:
            if net == self.rail and side == "top" and net not in self.top_nets:
                chip.rect("met1", cx - 130, edge - 30, cx + 130, rail_y)
                continue

            # In a low row the drain tracks cross the bottom heads, so an end there takes its via on
            # the head, and an end on the rail runs up over its own leg.
            if side == "bottom" and not self.high:
                if net == self.rail:
                    chip.rect("met1", cx - w // 2 - 5, y0 + 30, cx + w // 2 + 5, rail_y)
                else:
                    y = self.track_y[net]
                    chip.rect("met1", cx - 130, y0 + 30, cx + 130, y + 160)
                    chip.via1(cx, y)
                    self._reach("top", net, cx)
                continue
            if side == "bottom":
                y = self.gate_y[net]
                chip.rect("met1", cx - 130, y - 160, cx + 130, y0 + 30)
            else:
                y = self.track_y[net]
                chip.rect("met1", cx - 130, edge - 30, cx + 130, y + 160)
            chip.via1(cx, y)
            self._reach(side, net, cx)

    def _head(self, x, w, base, sign):
        """Contacts over the first HEAD of a resistor leg, from base inwards."""
        chip = self.chip
        inner = base + sign * HEAD
        for bar in ([(x + 80, x + 270)] if w < 1000 else [(x + 255, x + 445), (x + w - 445, x + w - 255)]):
            chip.rect("licon", bar[0], base + sign * 80, bar[1], inner)
        chip.rect("li", x, base, x + w, inner + sign * 80)
        for cx in (range(x + 80, x + w - 169, 360) if w >= 1000 else [x + 90]):
            for k in range(6):
                y = base + sign * (95 + k * 360)
                chip.rect("mcon", cx, y, cx + 170, y + sign * 170)
        chip.rect("met1", x - 5, base + sign * 30, x + w + 5, inner + sign * 55)


# Finger lists

def unit(gate, source, drain, count):
    """count fingers of one device, sources and drains alternating from the left."""
    ends = [source, drain]
    return [(gate, ends[at % 2], ends[(at + 1) % 2]) for at in range(count)]


class Block:
    """A block's device table, with its nets named as the core names them."""

    def __init__(self, prefix, ports, devices, drain_first=()):
        self.prefix, self.ports, self.devices, self.drain_first = prefix, ports, devices, set(drain_first)

    def net(self, name):
        return self.ports.get(name, f"{self.prefix}.{name}")

    def fingers(self, name, count=None):
        drain, gate, source, l, w, total = self.devices[name]
        ends = (drain, source) if name in self.drain_first else (source, drain)
        return unit(self.net(gate), self.net(ends[0]), self.net(ends[1]), count or total)

    def size(self, *names):
        sizes = {self.devices[name][3:5] for name in names}
        if len(sizes) != 1:
            raise ValueError(f"{names} differ in finger size: {sizes}")
        return sizes.pop()

    def mos(self, row, *names, dummies=True, contact="middle", inner=()):
        """The named devices side by side in one group."""
        row.mos([finger for name in names for finger in self.fingers(name)], *self.size(*names), dummies=dummies,
                contact=contact, inner=[self.net(name) for name in inner])

    def centroid(self, row, pattern, then=(), contact="middle", **letters):
        """Devices in units along a pattern such as ABBA, each split evenly over its letters, then others."""
        interleave(row, pattern, then=[(self, name) for name in then], contact=contact,
                   **{key: (self, name) for key, name in letters.items()})

    def resistor(self, row, name):
        first, last, w, l, legs = self.devices[name]
        row.resistor([l], w, (self.net(first), self.net(last)), legs)


def interleave(row, pattern, then=(), contact="middle", **letters):
    """Devices of one or two blocks, each (block, name), in units along a pattern, in one group."""
    fingers, sizes = [], set()
    for letter in pattern:
        block, name = letters[letter]
        fingers += block.fingers(name, block.devices[name][5] // pattern.count(letter))
        sizes.add(block.size(name))
    for block, name in then:
        fingers += block.fingers(name)
        sizes.add(block.size(name))
    if len(sizes) != 1:
        raise ValueError(f"{pattern} mixes finger sizes {sizes}")
    row.mos(fingers, *sizes.pop(), contact=contact)


# Blocks
# Each table gives drain, gate and source as the block's schematic names them, the length, the
# width of one drawn finger and the number of fingers (or of units, for a device repeated in the
# schematic). A resistor gives its two ends, its width, its length and the legs it is folded into.
# Keep each finger in the model bin of the schematic device's whole width, which is how the kit
# bins an nf device: a mirror drawn with narrower fingers than its schematic copies badly.
# Each block only fills its rows. The floorplan stacks them, and at() lines a device up with the
# devices of the rows above and below that share its nets.


def feedback(chip):
    """Rf in six segments with a dummy at either end, Rz and the Cz plate."""
    row = Row(chip, "r")
    row.resistor([20.48] * 6, 1.41, ("FB", "RM"), dummies=1)
    row.space(2)
    row.resistor([8], 0.35, ("Z", "ZC"))
    row.mim(27, 27, "ZC")
    return {"row": row}


def bias(chip):
    ports = {name: name for name in ("VDD", "VSS", "IBIAS", "PB", "PBT", "VCN", "IBUF")}
    block = Block("bias", ports, {
        #         drain    gate     source  l    w    fingers
        "XM0":   ("IBIAS", "IBIAS", "VSS",  1,   10,  2),
        "XM1":   ("PB",    "IBIAS", "VSS",  1,   8,   1),
        "XM3":   ("PBT",   "IBIAS", "VSS",  1,   8,   1),
        "XM5":   ("VCN",   "VCN",   "VSS",  12,  1,   1),
        "XC1":   ("VSS",   "VCN",   "VSS",  10,  10,  1),
        "XC4":   ("VSS",   "IBIAS", "VSS",  10,  10,  1),
        "XM2":   ("PB",    "PB",    "VDD",  1,   8,   1),
        "XM6":   ("VCN",   "PB",    "VDD",  1,   4,   1),
        "XM9":   ("IBUF",  "PB",    "VDD",  1,   10,  1),
        "XM4":   ("PBT",   "PBT",   "VDD",  0.5, 10,  1),
        "XC3":   ("VDD",   "PBT",   "VDD",  10,  10,  1),
    })

    nmos = Row(chip, "n")
    block.mos(nmos, "XM0")
    block.mos(nmos, "XM1", "XM3")
    block.mos(nmos, "XM5", dummies=False)
    block.mos(nmos, "XC1", dummies=False)
    block.mos(nmos, "XC4", dummies=False)

    pmos = Row(chip, "p")
    block.mos(pmos, "XM2")
    block.mos(pmos, "XM6")
    block.mos(pmos, "XM9")
    block.mos(pmos, "XM4")
    block.mos(pmos, "XC3", dummies=False)
    return {"nmos": nmos, "pmos": pmos}


def follower(chip):
    block = Block("fol", {"VDD": "VDD", "VSS": "VSS", "IBIAS": "IBIAS", "PB": "PB", "PBT": "PBT", "Y": "REF", "XS": "XS", "T": "T"}, {
        #         drain   gate     source  l     w     fingers
        "XM1":   ("SP",   "PBT",   "VDD",  0.5,  20,   20),
        "XM2":   ("D1",   "Y",     "SP",   0.35, 20,   40),
        "XM3":   ("D2",   "XS",    "SP",   0.35, 20,   40),
        "XM11":  ("T",    "PB",    "VDD",  1,    20,   2),
        "XM12":  ("VCF",  "PB",    "VDD",  1,    8,    1),
        "XM4":   ("D2",   "D2",    "S4",   1,    10,   4),
        "XM5":   ("D1",   "D2",    "S5",   1,    10,   4),
        "XM6":   ("D1",   "IBIAS", "VSS",  1,    8,    4),
        "XM8":   ("SN",   "IBIAS", "VSS",  1,    8,    2),
        "XM7":   ("T",    "VCF",   "D1",   0.5,  10,   2),
        "XM9":   ("D1",   "Y",     "SN",   0.5,  10,   2),
        "XM10":  ("VDD",  "XS",    "SN",   0.5,  10,   2),
        "XM13":  ("VCF",  "VCF",   "NF",   0.5,  4,    1),
        "XM14":  ("NF",   "NF",    "SF",   1,    2,    1),
        #         end     end      w     l     legs
        "XR4":   ("S4",   "VSS",   0.35, 2,    1),
        "XR5":   ("S5",   "VSS",   0.35, 2,    1),
        "XR14":  ("SF",   "VSS",   0.35, 50,   5),
    })

    # T leaves from the left ends, next to the X stage's gate follower below
    pmos = Row(chip, "p")
    block.mos(pmos, "XM11")
    block.mos(pmos, "XM12")
    block.mos(pmos, "XM1")
    block.centroid(pmos, "ABBAABBA", A="XM2", B="XM3")

    nmos = Row(chip, "n")
    block.mos(nmos, "XM7")
    block.mos(nmos, "XM5")
    block.mos(nmos, "XM4")
    block.mos(nmos, "XM6", "XM8")
    block.centroid(nmos, "ABBA", A="XM9", B="XM10")
    block.mos(nmos, "XM13")
    block.mos(nmos, "XM14")

    resistors = Row(chip, "r")
    block.resistor(resistors, "XR4")
    block.resistor(resistors, "XR5")
    block.resistor(resistors, "XR14")
    return {"pmos": pmos, "nmos": nmos, "resistors": resistors}


def xstage(chip):
    """The X stage, with the Z mirrors' replicas interleaved with the X devices that they copy."""
    xs = Block("xst", {"VDD": "VDD", "VSS": "VSS", "IBIAS": "IBIAS", "PB": "PB", "VCN": "VCN", "VCP": "VCP",
                       "T": "T", "X": "IN", "GP": "GP", "GN": "GN"}, {
        #                drain   gate     source  l     w     fingers
        "XM1":          ("T0",   "PB",    "VDD",  1,    10,   4),
        "XM2":          ("T0",   "T0",    "P1",   0.5,  12.5, 2),
        "XM3":          ("P1",   "P1",    "S3",   0.5,  12.5, 20),
        "XM4":          ("P1",   "IBIAS", "VSS",  1,    10,   8),
        "XM5":          ("VDD",  "T",     "GP",   0.5,  10,   2),
        "XM6":          ("VCP",  "IBIAS", "VSS",  1,    8,    4),
        "XC7":          ("VSS",  "S7",    "VSS",  20,   4,    1),
        "XM7":          ("CP",   "GP",    "S7",   0.5,  12.5, 2),
        "XM8":          ("CP",   "CP",    "VSS",  0.5,  1,    1),
        "XMgnsink1-10": ("GN",   "CP",    "VSS",  0.5,  1,    10),
        "XMgnpull":     ("GN",   "PB",    "VDD",  1,    8,    1),
        "XM10":         ("VDD",  "VBN",   "GN",   0.5,  10,   4),
        "XM11":         ("VBN",  "PB",    "VDD",  1,    4,    1),
        "XM12":         ("VBN",  "VBN",   "N1",   0.5,  5,    1),
        "XM13":         ("N1",   "N1",    "S13",  0.5,  12.5, 4),
        "XC15":         ("VSS",  "S15",   "VSS",  20,   8,    1),
        "XM15":         ("XP",   "GP",    "S15",  0.5,  12.5, 4),
        "XM16":         ("X",    "VCP",   "XP",   0.5,  10,   2),
        "XC17":         ("VDD",  "S17",   "VDD",  20,   16,   1),
        "XM17":         ("XN",   "GN",    "S17",  0.5,  12.5, 8),
        "XM18":         ("X",    "VCN",   "XN",   0.5,  10,   2),
        #                end     end      w     l     legs
        "XR1":          ("T0",   "T",     0.35, 3,    1),
        "XR3":          ("VDD",  "S3",    0.35, 3,    1),
        "XR6":          ("GP",   "VCP",   0.35, 24,   2),
        "XR7":          ("VDD",  "S7",    0.35, 39.4, 4),
        "XR13":         ("S13",  "VSS",   0.35, 39.4, 5),
        "XR15":         ("VDD",  "S15",   0.35, 19.7, 2),
        "XR17":         ("S17",  "VSS",   0.35, 19.7, 3),
    })
    zm = Block("zm", {"VDD": "VDD", "VSS": "VSS", "VCN": "VCN", "VCP": "VCP", "GP": "GP", "GN": "GN", "Z": "Z"}, {
        "XC1":   ("VSS",  "S1",    "VSS",  20,   8,    1),
        "XM1":   ("ZP",   "GP",    "S1",   0.5,  12.5, 4),
        "XM2":   ("Z",    "VCP",   "ZP",   0.5,  10,   2),
        "XC3":   ("VDD",  "S3",    "VDD",  20,   16,   1),
        "XM3":   ("ZN",   "GN",    "S3",   0.5,  12.5, 8),
        "XM4":   ("Z",    "VCN",   "ZN",   0.5,  10,   2),
        "XR1":   ("VDD",  "S1",    0.35, 19.7, 2),
        "XR3":   ("S3",   "VSS",   0.35, 19.7, 3),
    })

    # X and Z drains at the left, then GN under its pull-up
    nmos = Row(chip, "n")
    xs.mos(nmos, "XM6")
    interleave(nmos, "AB", A=(xs, "XM18"), B=(zm, "XM4"))
    interleave(nmos, "ABBAABBA", A=(xs, "XM17"), B=(zm, "XM3"), contact="right")
    xs.mos(nmos, "XM10")
    xs.mos(nmos, "XM8", "XMgnsink1-10")
    xs.mos(nmos, "XM12")
    xs.mos(nmos, "XM13")
    xs.mos(nmos, "XM4")

    pmos = Row(chip, "p")
    xs.mos(pmos, "XM7")
    interleave(pmos, "ABBA", A=(xs, "XM15"), B=(zm, "XM1"), contact="left")
    interleave(pmos, "AB", A=(xs, "XM16"), B=(zm, "XM2"))
    xs.mos(pmos, "XMgnpull")
    xs.mos(pmos, "XM3")
    xs.mos(pmos, "XM1")
    xs.mos(pmos, "XM11")

    # T, GP and VCP meet here, under the gate follower
    loads = Row(chip, "r")
    xs.resistor(loads, "XR6")
    xs.resistor(loads, "XR1")
    loads.mim(17, 17, "T", xs.net("VBN"), pad_left=True)
    xs.resistor(loads, "XR3")

    # The followers go without dummies to keep their p-wells small. The P1 island sits past the end of
    # XCK, whose plate the trunks from the rows below cannot cross.
    wells = Row(chip, "dn")
    wells.island(xs.net("GP"))
    xs.mos(wells, "XM5", dummies=False)
    wells.island(xs.net("P1"), at=36)
    xs.mos(wells, "XM2", dummies=False)

    resistors = Row(chip, "r")
    xs.resistor(resistors, "XR15")
    zm.resistor(resistors, "XR1")
    xs.resistor(resistors, "XR17")
    zm.resistor(resistors, "XR3")
    xs.resistor(resistors, "XR7")
    xs.resistor(resistors, "XR13")

    caps = Row(chip, "n")
    xs.mos(caps, "XC15", dummies=False)
    zm.mos(caps, "XC1", dummies=False)
    xs.mos(caps, "XC7", dummies=False)

    pcaps = Row(chip, "p")
    xs.mos(pcaps, "XC17", dummies=False)
    zm.mos(pcaps, "XC3", dummies=False)
    return {"nmos": nmos, "pmos": pmos, "wells": wells, "loads": loads, "resistors": resistors, "caps": caps,
            "pcaps": pcaps}


def buffer(chip):
    block = Block("buf", {"VDD": "VDD", "VSS": "VSS", "IBUF": "IBUF", "Z": "Z", "OS": "OS", "OUT": "OUT"}, {
        #                   drain         gate          source        l     w    units
        "XMdiode1-5":      ("IBUF",       "IBUF",       "VSS",        3,    1,   5),
        "XMpsink":         ("pbias",      "IBUF",       "VSS",        3,    1,   1),
        "XMinvsink":       ("invertgate", "IBUF",       "VSS",        3,    1,   1),
        "XMsumbias":       ("sum",        "IBUF",       "VSS",        3,    1,   1),
        "XMcopysink1-2":   ("pgatecopy",  "IBUF",       "VSS",        3,    1,   2),
        "XMfollowsink1-6": ("pgate",      "IBUF",       "VSS",        3,    1,   6),
        "XMposdiode":      ("pdiodeos",   "pdiodeos",   "VSS",        0.5,  1,   1),
        "XMposcopy":       ("sum",        "pdiodeos",   "VSS",        0.5,  1,   1),
        "XMpzdiode":       ("pdiodez",    "pdiodez",    "VSS",        0.5,  1,   1),
        "XMpzcopy":        ("invert",     "pdiodez",    "VSS",        0.5,  1,   1),
        "XMcontrol1-16":   ("VDD",        "nbias",      "ngate",      0.5,  2,   16),
        "XMstacktop":      ("nbias",      "nbias",      "nstack",     0.5,  2,   1),
        "XMcopydiode":     ("copy",       "copy",       "VSS",        1,    1,   1),
        "XMcopysink":      ("ngate",      "copy",       "VSS",        1,    1,   1),
        "XMstackbottom":   ("nstack",     "nstack",     "VSS",        0.35, 2,   1),
        "XMoutn1-20":      ("OUT",        "ngate",      "nsource",    0.35, 2,   20),
        "XMsteerdiode":    ("steer",      "steer",      "VSS",        1,    10,  1),
        "XMntail":         ("ntail",      "steer",      "VSS",        1,    10,  1),
        "XMnz":            ("sum",        "Z",          "ntail",      0.5,  6,   1),
        "XMnos":           ("invert",     "OS",         "ntail",      0.5,  6,   1),
        "XMfollow1-6":     ("VDD",        "sum",        "pgate",      0.5,  1,   6),
        "XMfollowcopy1-2": ("VDD",        "sum",        "pgatecopy",  0.5,  1,   2),
        "XMinvfollow":     ("VDD",        "invert",     "invertgate", 2,    0.5, 1),
        "XMpmaster":       ("pbias",      "pbias",      "VDD",        2,    8,   1),
        "XMnbias1-3":      ("nbias",      "pbias",      "VDD",        2,    8,   3),
        "XMtail1-22":      ("ptail",      "pbias",      "VDD",        2,    8,   22),
        "XMpz":            ("pdiodez",    "Z",          "ptail",      0.15, 10,  2),
        "XMpos":           ("pdiodeos",   "OS",         "ptail",      0.15, 10,  2),
        "XMsteer":         ("steer",      "IBUF",       "ptail",      0.15, 10,  4),
        "XMinv":           ("invert",     "invertgate", "VDD",        0.25, 2,   1),
        "XMinvcopy":       ("sum",        "invertgate", "VDD",        0.25, 2,   1),
        "XMcopy1-3":       ("copy",       "pgatecopy",  "VDD",        0.35, 1.5, 3),
        "XMdrivecopy1":    ("sum",        "pgatecopy",  "drivemid1",  0.35, 1.5, 1),
        "XMdrivecopy2":    ("drivemid1",  "pgatecopy",  "VDD",        0.35, 1.5, 1),
        "XMdrivecopy3":    ("sum",        "pgatecopy",  "drivemid2",  0.35, 1.5, 1),
        "XMdrivecopy4":    ("drivemid2",  "pgatecopy",  "VDD",        0.35, 1.5, 1),
        "XMdrivecopy5":    ("sum",        "pgatecopy",  "drivemid3",  0.35, 1.5, 1),
        "XMdrivecopy6":    ("drivemid3",  "pgatecopy",  "VDD",        0.35, 1.5, 1),
        "XMdrivecopy7":    ("sum",        "pgatecopy",  "drivemid4",  0.35, 1.5, 1),
        "XMdrivecopy8":    ("drivemid4",  "pgatecopy",  "VDD",        0.35, 1.5, 1),
        "XMoutp1-30":      ("OUT",        "pgate",      "VDD",        0.35, 1.5, 30),
        #                   end           end           w     l     legs
        "XRsource":        ("nsource",    "VSS",        0.35, 7,    4),
    }, drain_first=["XMfollow1-6", "XMfollowcopy1-2", "XMdiode1-5"])

    # The signal path climbs the rows in order: input pairs, the NMOS pair with the Z-side mirror, the
    # PMOS drivers of sum and invert, the sinks with the OS-side mirror, the gate followers, the NMOS
    # output stage. The tall rows carry their tracks at the top, next to the row above, and sum, the
    # most sensitive node, keeps to one column.
    sources = Row(chip, "p")
    block.mos(sources, "XMpmaster", "XMnbias1-3", "XMtail1-22")

    tails = Row(chip, "n")
    tails.at(10)
    block.mos(tails, "XMsteerdiode", "XMntail")

    inputs = Row(chip, "p", high=True)
    inputs.at(10)
    block.centroid(inputs, "ABBA", A="XMpz", B="XMpos")
    block.mos(inputs, "XMsteer")

    # Z-side mirror beside the NMOS pair
    pairs = Row(chip, "n", high=True)
    pairs.at(8)
    block.mos(pairs, "XMpzdiode", "XMpzcopy")
    block.mos(pairs, "XMnos", "XMnz")

    # The drive copy's four series pairs share two drains on sum, beside the inverting copy's
    outputs = Row(chip, "p")
    outputs.at(11.7)
    block.mos(outputs, "XMinv", "XMinvcopy", dummies="left")
    block.mos(outputs, "XMdrivecopy2", "XMdrivecopy1", "XMdrivecopy3", "XMdrivecopy4", "XMdrivecopy6",
              "XMdrivecopy5", "XMdrivecopy7", "XMdrivecopy8", "XMcopy1-3", dummies="right",
              inner=["drivemid1", "drivemid2", "drivemid3", "drivemid4"])
    block.mos(outputs, "XMoutp1-30", contact="left")

    # The OS-side copy and the first sink unit face each other on sum, under its trunk
    sinks = Row(chip, "n")
    block.mos(sinks, "XMinvsink", dummies="left")
    sinks.at(11.8)
    block.mos(sinks, "XMposdiode", "XMposcopy", dummies="left")
    block.mos(sinks, "XMsumbias", "XMfollowsink1-6", "XMcopysink1-2", "XMpsink", "XMdiode1-5", dummies="right")

    # The copies sit inside the followers, so that both ends are on the body and the dummies share them
    wells = Row(chip, "dn")
    wells.island(block.net("invertgate"))
    block.mos(wells, "XMinvfollow", dummies=False, contact="right")
    wells.island(block.net("pgate"))
    half = block.fingers("XMfollow1-6", 3)
    mirrored = [(gate, right, left) for gate, left, right in reversed(half)]
    wells.mos(mirrored + block.fingers("XMfollowcopy1-2") + half, *block.size("XMfollow1-6"), contact="left")

    # Output source resistor at the end of the row, its head on the output units' source track
    control = Row(chip, "n")
    control.at(14)
    block.mos(control, "XMcopysink", "XMcopydiode")
    block.mos(control, "XMcontrol1-16", "XMstacktop")
    block.mos(control, "XMstackbottom", "XMoutn1-20", contact="left")
    control.space(1)
    block.resistor(control, "XRsource")
    return {"sources": sources, "tails": tails, "inputs": inputs, "pairs": pairs, "outputs": outputs, "sinks": sinks,
            "wells": wells, "control": control}


# Floorplan

# Rows from the bottom up
ROWS = [
    ("bias", "nmos"), ("bias", "pmos"),
    ("buffer", "sources"), ("buffer", "tails"), ("buffer", "inputs"), ("buffer", "pairs"), ("buffer", "outputs"),
    ("buffer", "sinks"), ("buffer", "wells"), ("buffer", "control"),
    ("feedback", "row"),
    ("xstage", "pcaps"), ("xstage", "caps"), ("xstage", "resistors"),
    ("xstage", "nmos"), ("xstage", "pmos"), ("xstage", "loads"), ("xstage", "wells"),
    ("follower", "nmos"), ("follower", "pmos"), ("follower", "resistors"),
]
BLOCKS = {"bias": bias, "buffer": buffer, "feedback": feedback, "xstage": xstage, "follower": follower}

# Only the supplies and the bias lines, which are bypassed, run in the channel at the left. Every
# other net joins its rows with a trunk over them, next to its devices.
LINES = ["IBUF", "IBIAS", "PB", "PBT", "VCN"]
PORTS = ["VDD", "VSS", "IBIAS", "REF", "IN", "XS", "OUT", "OS", "FB", "RM"]
PROBED = ["T", "GP", "GN", "Z"]
# The nets that set the loop margins, which take their tracks and trunk places first
SENSITIVE = ["buf.sum", "buf.pdiodeos", "buf.invert", "buf.copy", "buf.pgate", "buf.pgatecopy", "buf.ngate",
             "buf.invertgate", "buf.pdiodez", "T", "GP", "GN", "fol.D1", "fol.D2", "fol.SP", "Z", "IN"]

# Buffer-loop margin lost per fF of wiring on these nets, in tenths of a degree, as measured on the
# extracted core at tt. The follower loop's nets cost 0.1 to 0.3 each.
MARGIN_COST = {"buf.sum": 8, "buf.pdiodeos": 2, "buf.copy": 2, "buf.pgate": 1, "buf.invert": 0.7}


def weight(net):
    return MARGIN_COST.get(net, 0.3 if net in SENSITIVE else 0.1)


ROWS_X = slot(len(LINES)) + 800


def place_trunks(chip, anchors, obstacles):
    """An x for each net's trunk over the rows: the one that adds the least track and the least
    coupling to trunks placed before it, 300 nm clear of other met3.

    Guarded nets are placed first. Coupling along a neighbour counts like the track that would load
    the net as much, about 300 nm of track for each nm of parallel run at a 1 um gap. Both are
    weighed by what each net's capacitance costs in loop margin.
    """
    nets = sorted(anchors, key=lambda net: SENSITIVE.index(net) if net in SENSITIVE else len(SENSITIVE))
    placed = []  # (left, right, low, high, net) of trunks and MIM met3
    places = {}
    for net in nets:
        spans = anchors[net]
        low, high = min(span[1] for span in spans), max(span[1] for span in spans)
        fixed = [span for span in spans if span[4]]
        middle = sum(span[2] + span[3] for span in spans) // (2 * len(spans))
        near = [box for box in placed + obstacles if box[4] != net and box[2] <= high and box[3] >= low]
        candidates = {end for span in spans for end in span[2:4]}
        candidates |= {edge + sign * step for box in near for edge, sign in ((box[0], -1), (box[1], 1))
                       for step in (500, 1000, 2000, 3500)}

        def free(x):
            return (x >= chip.rows_x and all(span[2] <= x <= span[3] for span in fixed)
                    and all(x + 500 <= box[0] or x - 500 >= box[1] for box in near))

        def cost(x):
            extra = weight(net) * sum(max(0, span[2] - x, x - span[3]) for span in spans)
            for left, right, other_low, other_high, other in near:
                gap = max(left - x - 200, x - 200 - right)
                if gap < 5000:
                    run = (min(high, other_high) - max(low, other_low) + 1) * 2500
                    extra += (weight(net) + weight(other)) * run * 300 / max(gap, 300)
            return extra, abs(x - middle)

        choices = [x // 5 * 5 for x in candidates if free(x // 5 * 5)]
        if not choices:
            raise ValueError(f"no place for the trunk of {net}")
        x = min(choices, key=cost)
        places[net] = x
        placed.append((x - 200, x + 200, low, high, net))
    return places


def floorplan(chip):
    """The rows from the bottom up, then the channel's trunks and the trunks over the rows."""
    chip.guarded = set(SENSITIVE)
    chip.channel = set(LINES) | {"VDD", "VSS"}
    built = {}
    for name, build in BLOCKS.items():
        built.update({(name, key): row for key, row in build(chip).items()})
    rows = [built[key] for key in ROWS]

    # Place the trunks from where each net's tracks will run, then pull the tracks out to them.
    anchors, obstacles = {}, []
    for level, row in enumerate(rows):
        for net, *span in row.anchors(4 * level):
            anchors.setdefault(net, []).append(tuple(span))
        obstacles += row.obstacles(4 * level)
    anchors = {net: [(net,) + span for span in spans] for net, spans in anchors.items()
               if net not in chip.channel and len(spans) > 1}
    places = place_trunks(chip, anchors, obstacles)
    for net, x in places.items():
        for _, level, _, _, fixed in anchors[net]:
            if not fixed:
                rows[level // 4].pull["bottom" if level % 4 == 0 else "top", net] = x

    bottom = 0
    for key, row in zip(ROWS, rows):
        top = row.draw(bottom)
        print(f"layout: {key[0]} {key[1]} row, {bottom / 1000:.1f} to {top / 1000:.1f} um")
        bottom = top + 500

    for at, net in enumerate(LINES):
        chip.trunk(net, slot(at))
    chip.trunk("VSS", 1000, 1400)
    chip.trunk("VDD", 2700, 1400)
    for net, x in places.items():
        chip.trunk(net, x)
    for net in PORTS:
        chip.pin(net)
    for net in PROBED:
        chip.pin(net, inner=True)


def main():
    parser = argparse.ArgumentParser(description="Draw the SKIPT core into a GDS file.")
    parser.add_argument("--out", default="build/gds/skipt_core.gds")
    parser.add_argument("--png", help="also write a picture of the core to this file")
    args = parser.parse_args()

    chip = Chip("skipt_core", ROWS_X)
    floorplan(chip)
    chip.finish()
    box = chip.cell.dbbox()
    print(f"layout: skipt_core is {box.width():.1f} by {box.height():.1f} um, {box.area():.0f} um2")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    chip.layout.write(args.out)
    print(f"layout: wrote {args.out}")
    if args.png:
        picture(args.out, args.png)
        print(f"layout: wrote {args.png}")


def picture(gds, png):
    """A small picture of the drawn core, without the boundary that would cover it."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    layer = view.begin_layers()
    while not layer.at_end():
        if (layer.current().source_layer, layer.current().source_datatype) == LAYERS["boundary"]:
            layer.current().visible = False
        layer.next()
    box = view.active_cellview().cell.dbbox()
    height = 1200
    view.save_image(png, int(height * box.width() / box.height()) + 40, height + 40)


if __name__ == "__main__":
    main()
