import klayout.db as db

from . import route, rules
from .layers import METALS, VIAS

STUB_GRID_UM = 0.8
PAD_UM = 0.40          # every via pad: 0.16 um2, above the least metal areas
STUB_UM = 0.28
TRACK_UM = 0.40
PITCH_UM = 1.0
PIN_MARGIN_UM = 0.22   # a stub's pad kept this far inside its pin's box


def via_stack(top, x, y, low, high):
    """Vias from metal low up to metal high at (x, y), with a square pad on each metal."""
    i, j = METALS.index(low), METALS.index(high)
    if j < i:
        raise route.RouteError(f"via stack from {low} down to {high}")
    half = PAD_UM / 2
    for metal in METALS[i:j + 1]:
        route.rect(top, metal, x - half, y - half, x + half, y + half)
    for metal in METALS[i:j]:
        cut = VIAS[metal]
        size = rules.VIA1_SIZE if cut == "Via1" else rules.VIAN_SIZE
        route.rect(top, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Every net gets a Metal4 track in a channel above the devices and every pin a Metal3 stub up to
# it. Stubs stand on a grid of x positions, one to a position, so stubs of different nets never
# meet; Metal3 and Metal4 cross the devices' own Metal1 and Metal2 without touching them.
class Channel:
    def __init__(self, top, y_bottom):
        self.top = top
        self.y_bottom = rules.snap(y_bottom)
        self.nets = {}        # net -> list of (metal, DBox)
        self.used_x = set()
        self.tracks = {}      # net -> DBox of its track, after draw()
        self.widths = {}      # net -> track width, for nets that carry current

    def carry(self, net, current_ma):
        """Widen a net's track for a DC current along it."""
        self.widths[net] = rules.snap(max(TRACK_UM, route.width_for(current_ma)))

    def add(self, net, metal, box, current_ma=None):
        """A pin of net; a pin that passes current_ma gets enough parallel stubs for it."""
        stubs = 1
        if current_ma is not None:
            stubs = max(1, int(-(-route.width_for(current_ma) // STUB_UM)))
        self.nets.setdefault(net, []).append((metal, box, stubs))

    def _stub_x(self, net, box):
        low = box.left + PIN_MARGIN_UM
        high = box.right - PIN_MARGIN_UM
        first = int(-(-low // STUB_GRID_UM))
        last = int(high // STUB_GRID_UM)
        centre = (low + high) / 2
        for k in sorted(range(first, last + 1), key=lambda k: abs(k * STUB_GRID_UM - centre)):
            if k not in self.used_x:
                self.used_x.add(k)
                return rules.snap(k * STUB_GRID_UM)
        raise route.RouteError(f"net {net}: no free stub position over its pin {box}")

    def _step(self, net):
        """Height a net's track takes in the channel, its spacing included."""
        return self.widths.get(net, TRACK_UM) + PITCH_UM - TRACK_UM

    def height(self, more_nets=()):
        """Height of the channel for its nets and more_nets (nets whose pins come later)."""
        return rules.snap(sum(self._step(n) for n in set(self.nets) | set(more_nets)))

    def draw(self):
        """Draw every track and stub; return the y just above the last track."""
        y_next = self.y_bottom
        for net in sorted(self.nets):
            width = self.widths.get(net, TRACK_UM)
            y_track = rules.snap(y_next + width / 2)
            y_next = rules.snap(y_next + self._step(net))
            xs = []
            for metal, box, stubs in self.nets[net]:
                for _ in range(stubs):
                    xs.append(self._stub(net, metal, box, y_track))
            half = max(width, PAD_UM) / 2
            track = route.rect(self.top, "Metal4", min(xs) - PAD_UM / 2, y_track - half,
                               max(xs) + PAD_UM / 2, y_track + half)
            self.tracks[net] = track
        return y_next

    def _stub(self, net, metal, box, y_track):
        x = self._stub_x(net, box)
        y_pin = rules.snap(box.center().y)
        if metal in ("Metal1", "Metal2"):
            via_stack(self.top, x, y_pin, metal, "Metal3")
        elif metal in ("Metal4", "Metal5"):
            # from a plate down to Metal3: pads on each metal, a via between each pair
            via_stack(self.top, x, y_pin, "Metal3", metal)
        elif metal != "Metal3":
            raise route.RouteError(f"net {net}: a pin on {metal} can't be reached")
        y1, y2 = sorted((y_pin, y_track))
        route.rect(self.top, "Metal3", x - STUB_UM / 2, y1 - PAD_UM / 2,
                   x + STUB_UM / 2, y2 + PAD_UM / 2)
        via_stack(self.top, x, y_track, "Metal3", "Metal4")
        return x
