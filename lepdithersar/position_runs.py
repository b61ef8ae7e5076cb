"""Position runs: the input at which each decision position flips, by bisection."""

from . import model, spice
from .positions import MID_CODE, POSITIONS, TOP_CODE, sar_codes
from .runlog import RunLogError, read_values

FRAME_STEPS = 14
FIRST_DECISION_STEP = 3

# the logic's outputs leave the clock edge through the input bridge, the logic and the
# output bridge, about 0.6 ns after the clock source's edge starts
EDGE_DELAY_S = 0.6e-9
EDGE_S = 0.2e-9

# the search steps out from the predicted flip by these, then bisects
STEPS_LSB = (1 / 32, 1 / 16, 1 / 8, 1 / 4, 1 / 2, 1.0, 2.0, 4.0)
RESOLUTION_LSB = 1 / 128

# the comparator's clock and the strongarm outputs, which part at the end of the integration
CLOCK = "xcore.clk_cmp"
OUTP = "xcore.xcomparator.outp"
OUTN = "xcore.xcomparator.outn"
SPLIT_FRACTION = 0.1


# logic waveforms

def edge_time(edge):
    """Start of a logic edge, as a deck expression in the clock period."""
    return f"{edge}*tclk+{EDGE_DELAY_S * 1e9:g}n"


def waveform(levels):
    """PWL of a logic output that takes levels[n] (0 or 1) from clock edge n on."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for edge in range(1, len(levels)):
        if levels[edge] != levels[edge - 1]:
            start = edge_time(edge)
            points.append(f"{{{start}}} {{{levels[edge - 1]}*vdd}}")
            points.append(f"{{{start}+{EDGE_S * 1e9:g}n}} {{{levels[edge]}*vdd}}")
    return " ".join(points)


def frames(position):
    """Target code and pass of each frame of the run, the measured frame last."""
    measured = [(position.target, position.pass_index)]
    if position.pass_index == 1:
        return [(position.target, 0)] + measured
    if position.previous_v is not None:
        return [(0 if position.previous_v < 0 else TOP_CODE, 0)] + measured
    return measured


def schedule(position):
    """Logic levels per clock edge: track, convert, bits 9..0 and dither 2..0.

    Edge 0 is the start of the run, in hold from the operating point, so that the sampler's
    bootstrap capacitor charges before the first track as it does in every later frame. Step s
    of frame f starts at edge 1 + 14 f + s.
    """
    plan = frames(position)
    edges = 1 + FRAME_STEPS * len(plan)
    track = [0] * edges
    convert = [0] * edges
    codes = [MID_CODE] * edges
    dither = [0] * edges
    for frame, (target, pass_index) in enumerate(plan):
        trials, final = sar_codes(target)
        for step in range(FRAME_STEPS):
            edge = 1 + FRAME_STEPS * frame + step
            track[edge] = int(pass_index == 0 and step < FIRST_DECISION_STEP)
            convert[edge] = int(FIRST_DECISION_STEP <= step < FRAME_STEPS - 1)
            decision = step - FIRST_DECISION_STEP
            if 0 <= decision < 10:
                codes[edge] = trials[decision]
            elif step == FRAME_STEPS - 1:
                codes[edge] = final
            dither[edge] = int(pass_index == 1)
    levels = {"track": track, "convert": convert}
    for bit in range(9, -1, -1):
        levels[f"b{bit}"] = [(code >> bit) & 1 for code in codes]
    levels["d2"] = dither
    levels["d1"] = [0] * edges
    levels["d0"] = [0] * edges
    return levels


def read_edge(position):
    """Clock edge that ends the measured decision's evaluation."""
    return 1 + FRAME_STEPS * (len(frames(position)) - 1) + FIRST_DECISION_STEP + position.decision


def deck(position, x_lsb, header, netlist, pdk_root, root):
    levels = schedule(position)
    edge = read_edge(position)
    levels = {name: values[:edge + 1] for name, values in levels.items()}
    vd = x_lsb * model.LSB_V
    if position.previous_v is None:
        input_pwl = f"0 {vd:.9g}"
    else:
        switch = edge_time(1 + 6)
        input_pwl = f"0 {position.previous_v:.9g} {{{switch}}} {position.previous_v:.9g} " \
                    f"{{{switch}+20n}} {vd:.9g}"
    lines = [
        f"lepdithersar position run, {position.name}",
        f".include {header}",
        f".include {netlist}",
        spice.parent_cells(),
        f".include {root}/cells/lepdithersar.spice",
        f".include {spice.kit_cells(pdk_root)}",
        f".include {root}/benches/clock.spice",
        f".include {root}/benches/positions.spice",
        f"vdiff vd_src 0 pwl({input_pwl})",
    ]
    for name, values in levels.items():
        lines.append(f"v{name} {name}_in 0 pwl({waveform(values)})")
    lines += [
        ".control",
        "set num_threads=1",
        f"save comp top_p top_n {CLOCK} {OUTP} {OUTN}",
        f"let read = {edge}*tclk - 5n",
        f"let before = ({edge} - 0.5)*tclk - 1n",
        "let stop = read + 1n",
        "tran 2n $&stop 0 20n",
        "let decision = -1",
        "let top_difference = 10",
        "let kick_area = 10",
        "meas tran decision find v(comp) at=$&read",
        "let decision = decision / supply",
        "let difference = v(top_p) - v(top_n)",
        "meas tran top_difference find difference at=$&before",
        "",
        "* kick area, from the comparator's clock edge until its outputs part",
        "let half = supply / 2",
        f"let parted = {SPLIT_FRACTION:g} * supply",
        f"let split = abs(v({OUTP}) - v({OUTN}))",
        "let kick = difference - top_difference",
        f"meas tran edge_time when v({CLOCK})=$&half rise=1 from=$&before",
        "meas tran split_time when split=$&parted rise=1 from=$&edge_time",
        "meas tran kick_area integ kick from=$&edge_time to=$&split_time",
        "let kick_area = kick_area * 1e12",
        'echo "decision = $&decision"',
        'echo "top_difference = $&top_difference"',
        'echo "kick_area = $&kick_area"',
        f'echo `sh "{root}/benches/cputime.sh"`',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def decision(log):
    """Whether comp was high, so that the input lay below the threshold, the top-plate
    difference just before the decision's clock edge, and the kick area in mV ns."""
    values = read_values(log)
    for name in ("decision", "top_difference", "kick_area"):
        if name not in values:
            raise RunLogError(f"{name} missing from a position run")
    level = values["decision"]
    if not (-0.1 < level < 0.1 or 0.9 < level < 1.1):
        raise RunLogError(f"comp at {level:.3g} of the supply is no decision")
    difference = values["top_difference"]
    if not abs(difference) < 1:
        raise RunLogError(f"top_difference = {difference} is not a measured plate difference")
    area = values["kick_area"]
    if not abs(area) < 1000:
        raise RunLogError(f"kick_area = {area} is not a measured kick area")
    return level > 0.5, difference, area


class Search:
    """Flip input of one position: a probe at the predicted flip, steps outward until the
    decision changes, then bisection to RESOLUTION_LSB."""

    def __init__(self, position, centre):
        self.position = position
        self.centre = centre
        self.dropped = {}
        self.difference = {}
        self.area = {}
        self.pending = [centre]

    @property
    def runs(self):
        return len(self.dropped)

    def bracket(self):
        below = [x for x, drop in self.dropped.items() if drop]
        above = [x for x, drop in self.dropped.items() if not drop]
        if not below or not above:
            return None
        low, high = max(below), min(above)
        if low >= high:
            raise RunLogError(f"{self.position.name}: the decision does not rise with the input "
                              f"(dropped at {low:.4f} LSB, kept at {high:.4f} LSB)")
        return low, high

    def take(self, x, drop, difference, area):
        self.dropped[x] = drop
        self.difference[x] = difference
        self.area[x] = area
        found = self.bracket()
        if found is None:
            step = STEPS_LSB[len(self.dropped) - 1] if len(self.dropped) <= len(STEPS_LSB) else None
            if step is None:
                raise RunLogError(f"{self.position.name}: no flip within {STEPS_LSB[-1]} LSB "
                                  f"of {self.centre:.3f} LSB")
            direction = 1 if self.dropped[self.centre] else -1
            self.pending = [self.centre + direction * step]
            return
        low, high = found
        self.pending = [] if high - low <= RESOLUTION_LSB else [(low + high) / 2]

    @property
    def flip(self):
        low, high = self.bracket()
        return (low + high) / 2

    @property
    def threshold_v(self):
        """The comparator's threshold as a top-plate difference, between the bracket's ends."""
        low, high = self.bracket()
        return (self.difference[low] + self.difference[high]) / 2

    @property
    def kick_area(self):
        """The kick area in mV ns, between the bracket's ends."""
        low, high = self.bracket()
        return (self.area[low] + self.area[high]) / 2


def measure(folder, header, netlist, pdk_root, root, centres, positions=POSITIONS):
    """Flip input of each position in LSB, one round of every open search at a time.

    centres: position name to the predicted flip, where each search starts.
    """
    searches = [Search(position, centres[position.name]) for position in positions]
    round_index = 0
    while any(search.pending for search in searches):
        texts = {}
        for search in searches:
            if search.pending:
                (x,) = search.pending
                texts[f"{search.position.name}_{round_index}"] = deck(
                    search.position, x, header, netlist, pdk_root, root)
        logs = spice.run(folder, texts)
        for search in searches:
            name = f"{search.position.name}_{round_index}"
            if name in logs:
                search.take(search.pending[0], *decision(logs[name]))
        round_index += 1
    flips = {search.position.name: search.flip for search in searches}
    thresholds = {search.position.name: search.threshold_v for search in searches}
    areas = {search.position.name: search.kick_area for search in searches}
    return flips, thresholds, areas, sum(search.runs for search in searches)
