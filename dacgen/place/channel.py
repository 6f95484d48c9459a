# ------------------------------------------------------------------------------
# channel.py  permutation channel between the decoder and the switch rows
# ------------------------------------------------------------------------------
"""Every decoder output rises on met2 from its pin, runs along one met3
track and climbs on met4 to the D pin that it drives, so each route turns
twice with one via at each turn.  Verticals below a track are met2 and
verticals above it met4, so no two routes can meet except on a shared
track, and the tracks are packed by the left-edge rule.

The two lowest tracks are the VSS and DVDD buses.  They take every supply
strap of the decoder from below and every supply trunk of the rows from
above, so the decoder draws its switching current from the rows' grid at
every strap pair and not through one strap.
"""

from dataclasses import dataclass

from ..layout.canvas import Box, LayoutError
from ..layout.tech import MET2, MET3, MET4, RULES, VIA2, VIA3, snap
from ..placement import via

TRACK_WIDTH  = 0.4
TRACK_SPACE  = RULES.m3_space
TRACK_PITCH  = snap(TRACK_WIDTH + TRACK_SPACE)
BUS_WIDTH    = 1.0
MARGIN       = 0.8      # channel edge to the nearest track's edge
LANDING      = 0.19     # half of via3's met3 landing, the wider of the two
SHORTEST     = snap(RULES.m3_area / TRACK_WIDTH)
BUSES        = ("VSS", "DVDD")


@dataclass(frozen=True)
class Route:
    net: str
    low: float            # x of the met2 vertical
    high: float           # x of the met4 vertical
    upward: bool = True   # met2 from the decoder, met4 to the rows; else met2 from the rows, met4 down

    def span(self):
        left, right = sorted((self.low, self.high))
        if right - left < SHORTEST:
            left = snap((left + right) / 2 - SHORTEST / 2)
            right = snap(left + SHORTEST)
        return left - LANDING, right + LANDING


@dataclass(frozen=True)
class Tap:
    """A supply riser (met2, from below) or drop (met4, from above) on a bus."""
    net: str
    x: float
    width: float
    below: bool


def pack(routes):
    """Track index of every route by the left-edge rule, lowest track first."""
    ends = []
    found = {}
    for route in sorted(routes, key=lambda r: r.span()):
        left, right = route.span()
        for index, end in enumerate(ends):
            if left >= end + TRACK_SPACE - 1e-9:
                ends[index] = right
                found[route.net] = index
                break
        else:
            found[route.net] = len(ends)
            ends.append(right)
    return found


def height(routes):
    """Bottom edge to top edge of a channel for routes."""
    count = max(pack(routes).values()) + 1 if routes else 0
    return snap(2 * MARGIN + len(BUSES) * (BUS_WIDTH + TRACK_SPACE) + count * TRACK_PITCH - TRACK_SPACE)


def bus_y(bottom, net):
    index = BUSES.index(net)
    return snap(bottom + MARGIN + index * (BUS_WIDTH + TRACK_SPACE) + BUS_WIDTH / 2)


def track_y(bottom, index):
    first = bottom + MARGIN + len(BUSES) * (BUS_WIDTH + TRACK_SPACE) + TRACK_WIDTH / 2
    return snap(first + index * TRACK_PITCH)


def draw(block, routes, taps, bottom, top):
    """Wires of the routes and supply taps between y = bottom and y = top."""
    if snap(top - bottom) < height(routes) - 1e-9:
        raise LayoutError(f"the channel is {top - bottom:.3f} um high, its tracks need {height(routes):.3f} um")
    tracks = pack(routes)

    # routes
    for route in routes:
        y = track_y(bottom, tracks[route.net])
        left, right = route.span()
        block.wire(MET3, Box(left + LANDING, y - TRACK_WIDTH / 2, right - LANDING, y + TRACK_WIDTH / 2), route.net)
        met2 = (bottom, y) if route.upward else (y, top)
        met4 = (y, top) if route.upward else (bottom, y)
        block.wire(MET2, Box(route.low - TRACK_WIDTH / 2, met2[0], route.low + TRACK_WIDTH / 2, met2[1]), route.net)
        via(block, VIA2, route.low, y, route.net)
        via(block, VIA3, route.high, y, route.net)
        block.wire(MET4, Box(route.high - RULES.m4_width / 2, met4[0], route.high + RULES.m4_width / 2, met4[1]),
                   route.net)

    # supply buses
    xs = {net: [tap.x for tap in taps if tap.net == net] for net in BUSES}
    for net in BUSES:
        if not xs[net]:
            raise LayoutError(f"the channel has no tap on {net}")
        y = bus_y(bottom, net)
        left, right = min(xs[net]) - BUS_WIDTH / 2, max(xs[net]) + BUS_WIDTH / 2
        block.wire(MET3, Box(left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2), net)
    for tap in taps:
        y = bus_y(bottom, tap.net)
        if tap.below:
            block.wire(MET2, Box(tap.x - tap.width / 2, bottom, tap.x + tap.width / 2, y), tap.net)
            via(block, VIA2, tap.x, y, tap.net)
        else:
            block.wire(MET4, Box(tap.x - tap.width / 2, y, tap.x + tap.width / 2, top), tap.net)
            via(block, VIA3, tap.x, y, tap.net)
    return tracks
