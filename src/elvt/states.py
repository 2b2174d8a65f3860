import re
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from itertools import product

from elvt.netlist import Cell, truth_table

NEGATIVE = "negative_unate"
POSITIVE = "positive_unate"
NON_UNATE = "non_unate"

PIN_LEVEL = re.compile(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_\[\]]*)\s*")


def input_states(cell: Cell) -> list[dict[str, int]]:
    return [dict(zip(cell.inputs, vector)) for vector in product((0, 1), repeat=len(cell.inputs))]


def when(state: Mapping[str, int] | Iterable[tuple[str, int]]) -> str:
    return "&".join(pin if level else "!" + pin for pin, level in dict(state).items())


def parse_when(text: str, inputs: list[str]) -> dict[str, int]:
    levels = {}
    terms = text.split("&") if text.strip() else []
    for term in terms:
        match = PIN_LEVEL.fullmatch(term)
        if match is None:
            raise ValueError(f"when string '{text}': '{term}' is not a pin or a negated pin")
        negated, pin = match.groups()
        if pin not in inputs:
            raise ValueError(f"when string '{text}' names {pin}, which is not an input of {', '.join(inputs)}")
        if pin in levels:
            raise ValueError(f"when string '{text}' names {pin} twice")
        levels[pin] = 0 if negated else 1
    missing = [pin for pin in inputs if pin not in levels]
    if missing:
        raise ValueError(f"when string '{text}' does not set {', '.join(missing)}")
    return {pin: levels[pin] for pin in inputs}


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    side_states: tuple[tuple[tuple[str, int], ...], ...]
    side_senses: tuple[str, ...]

    @property
    def whens(self) -> tuple[str, ...]:
        return tuple(when(state) for state in self.side_states)

    @property
    def edges(self) -> tuple[tuple[tuple[str, str], ...], ...]:
        rise_fall = {NEGATIVE: (("rise", "fall"), ("fall", "rise")), POSITIVE: (("rise", "rise"), ("fall", "fall"))}
        return tuple(rise_fall[sense] for sense in self.side_senses)


def arcs(cell: Cell) -> list[Arc]:
    tables = {output: truth_table(cell, output) for output in cell.outputs}
    for output, table in tables.items():
        undefined = [vector for vector, value in table.items() if value is None]
        if undefined:
            state = when(zip(cell.inputs, undefined[0]))
            raise ValueError(f"output {output} of cell {cell.name} is not driven to one rail at {state}")

    found = []
    for position, pin in enumerate(cell.inputs):
        others = cell.inputs[:position] + cell.inputs[position + 1 :]
        for output, table in tables.items():
            side_states = []
            side_senses = []
            for side in product((0, 1), repeat=len(others)):
                low = table[side[:position] + (0,) + side[position:]]
                high = table[side[:position] + (1,) + side[position:]]
                if low != high:
                    side_states.append(tuple(zip(others, side)))
                    side_senses.append(NEGATIVE if high < low else POSITIVE)
            if side_states:
                sense = side_senses[0] if len(set(side_senses)) == 1 else NON_UNATE
                found.append(Arc(pin, output, sense, tuple(side_states), tuple(side_senses)))
    return found
