from dataclasses import dataclass, field

EDGE_OF = {0: "fall", 1: "rise"}


@dataclass
class Case:
    """One input edge in one side state that moves the output."""
    state: dict
    input_edge: str
    output_edge: str
    start: int
    end: int


@dataclass
class Arc:
    related: str
    output: str
    timing_type: str
    sense: str
    cases: list = field(default_factory=list)

    def cases_for(self, output_edge):
        return [case for case in self.cases if case.output_edge == output_edge]

    @property
    def name(self):
        return arc_name(self.related, self.output, self.timing_type, self.sense)


def arc_name(related, output, timing_type, sense):
    suffix = {"combinational": sense.split("_")[0]}.get(timing_type, timing_type)
    return f"{related}_{output}_{suffix}"


def arcs(cell):
    found = []
    for output in cell.outputs:
        for pin in cell.inputs:
            groups = {}
            for state in cell.side_states(pin):
                for input_edge, (before, after) in (("rise", (0, 1)), ("fall", (1, 0))):
                    start = output.level(dict(state, **{pin: before}))
                    end = output.level(dict(state, **{pin: after}))
                    if start == end:
                        continue
                    if start is None:
                        timing_type, output_edge, start = "three_state_enable", EDGE_OF[end], 1 - end
                        positive = input_edge == "rise"
                    elif end is None:
                        # liberty's disable rise is the output leaving low
                        timing_type, output_edge, end = "three_state_disable", EDGE_OF[1 - start], 1 - start
                        positive = input_edge == "rise"
                    else:
                        timing_type, output_edge = "combinational", EDGE_OF[end]
                        positive = input_edge == output_edge
                    sense = "positive_unate" if positive else "negative_unate"
                    arc = groups.setdefault((timing_type, sense), Arc(pin, output.name, timing_type, sense))
                    arc.cases.append(Case(dict(state), input_edge, output_edge, start, end))
            found += list(groups.values())
    return found
