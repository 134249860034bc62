import os
from dataclasses import dataclass
from pathlib import Path

SLEWS_NS = (0.01, 0.05, 0.2, 0.8)
LOADS_PF = (0.001, 0.005, 0.012, 0.03)
SLEW_LOWER, SLEW_UPPER = 0.2, 0.8
EDGE_NS = 0.1                                    # the pin's ramp starts here in every transient
HOLD_NS = 1e6                                    # last corner of every PWL source

# Signoff's arcs check runs with these options but trtol=0.15. At trtol=2 the grid's delays and slews stay within
# 2 ps of a run at trtol=1 on daslice_cma at ss and the run takes a sixth less time.
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=2 abstol=1.8e-09"
MAX_STEP_NS = 0.2
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def model_lines(process, library=None):
    """The lines of the kit's .lib section for a process, with absolute paths.

    ngspice takes seconds to scan the whole .lib file for a section, longer than most of our runs, so the section
    is copied into each deck instead.
    """
    library = Path(library or models())
    try:
        text = library.read_text()
    except FileNotFoundError:
        raise DeckError(f"{library}: no model library") from None
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            return lines
        elif inside and words[:1] == [".include"]:
            lines.append(f'.include "{library.parent / words[1].strip(chr(34))}"')
        elif inside and words:
            lines.append(line.strip())
    raise DeckError(f"{library}: no section {process}")


def ramp_ns(slew_ns):
    """Full length of a straight ramp whose 20-80% time is slew_ns."""
    return slew_ns / (SLEW_UPPER - SLEW_LOWER)


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Event:
    side: dict          # levels of the other inputs
    rising: bool        # edge of the pin
    start: float        # ns, where the pin's ramp begins
    end: float          # ns, end of the window in which the cell must settle


@dataclass(frozen=True)
class Plan:
    cell: object
    pin: str
    corner: object
    netlist: Path
    supplies: dict      # power port -> volts
    swings: dict        # input -> volts at its high level
    window: float       # ns
    events: tuple       # one transient each, from its own operating point

    @property
    def output_swing(self):
        return self.supplies["VDD"]

    @property
    def instances(self):
        return [(row, column) for row in range(len(SLEWS_NS)) for column in range(len(LOADS_PF))]


def window_ns(supplies):
    """Settling window of one edge: longer where any supply is low."""
    return 4.0 if min(supplies.values()) >= 1.5 else 10.0


def plan(cell, pin, corner, netlist, supplies, swings):
    """Every side state, the pin rising and then falling, each edge a transient of its own.

    Each transient starts from the operating point of its state, as signoff's arcs check does. A stack node that
    floats in a state then starts where its leakage takes it, which changes the energy of some quiet edges by
    several fJ against a run that carries the node's charge over from the edge before.
    """
    window = window_ns(supplies)
    events = []
    for side in cell.states([name for name in cell.inputs if name != pin]):
        events.append(Event(side, True, EDGE_NS, EDGE_NS + window))
        events.append(Event(side, False, EDGE_NS, EDGE_NS + window))
    return Plan(cell, pin, corner, Path(netlist), dict(supplies), dict(swings), window, tuple(events))


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


def _alter(source, points):
    values = " ".join(f"{time * 1e-9:.6g} {level:.6g}" for time, level in points)
    return f"alter @{source}[pwl] = [ {values} ]"


def _side_points(plan, name, event):
    level = plan.swings[name] * event.side[name]
    return [(0.0, level), (HOLD_NS, level)]


def _pin_points(plan, slew_ns, event):
    swing = plan.swings[plan.pin]
    before, after = (0.0, swing) if event.rising else (swing, 0.0)
    return [(0.0, before), (event.start, before), (event.start + ramp_ns(slew_ns), after), (HOLD_NS, after)]


def node(name, instance=None):
    name = name.lower()
    return name if instance is None else f"{name}_{instance[0]}{instance[1]}"


def text(plan):
    cell, corner = plan.cell, plan.corner
    lines = [
        f"* {cell.name} pin {plan.pin} at {corner.name}",
        *model_lines(corner.process),
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
        f'.include "{plan.netlist}"',
        "vvss vss 0 0",
    ]

    # SIDE INPUTS
    for name in cell.inputs:
        if name != plan.pin:
            lines.append(f"v{node(name)} {node(name)} 0 {_pwl(_side_points(plan, name, plan.events[0]))}")

    # GRID
    for instance in plan.instances:
        slew, load = SLEWS_NS[instance[0]], LOADS_PF[instance[1]]
        points = _pin_points(plan, slew, plan.events[0])
        lines.append(f"v{node(plan.pin, instance)} {node(plan.pin, instance)} 0 {_pwl(points)}")
        for supply, volts in plan.supplies.items():
            lines.append(f"v{node(supply, instance)} {node(supply, instance)} 0 {volts:.6g}")
        ports = []
        for port in cell.ports:
            if port == plan.pin or port in cell.outputs or port in plan.supplies:
                ports.append(node(port, instance))
            elif port in cell.grounds:
                ports.append("vss")
            else:
                ports.append(node(port))
        lines.append(f"x{node('dut', instance)} {' '.join(ports)} {cell.name}")
        for output in cell.outputs:
            lines.append(f"c{node(output, instance)} {node(output, instance)} 0 {load:.6g}p")

    # RUN
    vectors = []
    for instance in plan.instances:
        vectors += [f"v({node(output, instance)})" for output in cell.outputs]
        vectors.append(f"i(v{node(plan.pin, instance)})")
        vectors += [f"i(v{node(supply, instance)})" for supply in plan.supplies]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, event in enumerate(plan.events):
        for name in cell.inputs:
            if name != plan.pin:
                lines.append(_alter(f"v{node(name)}", _side_points(plan, name, event)))
        for instance in plan.instances:
            points = _pin_points(plan, SLEWS_NS[instance[0]], event)
            lines.append(_alter(f"v{node(plan.pin, instance)}", points))
        lines += [
            f"tran {MAX_STEP_NS}n {event.end:g}n 0 {MAX_STEP_NS}n",
            f"wrdata {data_name(index)} " + " ".join(vectors),
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def data_name(index):
    return f"data{index}.txt"


def leakage_text(cell, corner, netlist, supplies, swings):
    """One operating point for every input state, supply currents printed in order."""
    lines = [
        f"* {cell.name} leakage at {corner.name}",
        *model_lines(corner.process),
        f".temp {corner.temp:g}",
        ".option noinit klu abstol=1e-15 gmin=1e-15",
        f'.include "{netlist}"',
        "vvss vss 0 0",
    ]
    for supply, volts in supplies.items():
        lines.append(f"v{node(supply)} {node(supply)} 0 {volts:.6g}")
    for name in cell.inputs:
        lines.append(f"v{node(name)} {node(name)} 0 0")
    ports = [node(port) if port not in cell.grounds else "vss" for port in cell.ports]
    lines.append(f"xdut {' '.join(ports)} {cell.name}")
    lines += [".control", "set numdgt=10"]
    for index, state in enumerate(cell.states()):
        for name, level in state.items():
            lines.append(f"alter v{node(name)} = {swings[name] * level:.6g}")
        lines.append("op")
        for supply in supplies:
            lines.append(f"let supply_current = i(v{node(supply)})")
            lines.append(f"echo leakage {index} {supply} $&supply_current")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
