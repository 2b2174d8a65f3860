from dataclasses import dataclass
from pathlib import Path

from elvt import decks, states
from elvt.engine import Cache, EngineError, Session


@dataclass
class StateLeakage:
    state: dict
    when: str
    power: dict  # watts delivered by each supply pin, negative where the pin sinks current

    @property
    def total(self) -> float:
        return net_power(self.power)


def net_power(power: dict) -> float:
    """The power that a cell draws: the signed sum over its supply pins, so that a sinking pin lowers it."""
    return sum(power.values())


def state_deck(cell, setting: decks.Setting) -> str:
    parameters = "\n".join(f".param {decks.parameter(pin, 'level')}=0" for pin in cell.inputs)
    inputs = "\n".join(
        f"v{pin.lower()} {pin} 0 {{{decks.parameter(pin, 'level')}*{setting.vdd}}}" for pin in cell.inputs
    )
    return decks.render(
        "state.sp", cell=cell.name, models=setting.models, temp=setting.temp, netlist=setting.netlist,
        parameters=parameters, ports=" ".join(cell.ports), vdd=setting.vdd, inputs=inputs,
    )


def state_parameters(cell, state: dict) -> dict:
    return {decks.parameter(pin, "level"): float(state[pin]) for pin in cell.inputs}


def supply_power(vectors: dict, vdd: float) -> dict:
    # ngspice gives a source's current flowing into its positive node, so a supply that delivers reads negative
    return {pin: -decks.supply_level(pin, vdd) * float(vectors[f"v{pin.lower()}#branch"][0])
            for pin in decks.SUPPLIES}


def direct(cell, setting: decks.Setting, folder: Path, cache: Cache | None = None) -> list[StateLeakage]:
    session = Session(state_deck(cell, setting), folder, cache)
    names = [f"v{pin.lower()}#branch" for pin in decks.SUPPLIES]
    results = []
    for state in states.input_states(cell):
        point = session.run(state_parameters(cell, state), "op", names)
        if point.failed:
            raise EngineError(f"{cell.name} state {states.when(state)}: {point.message}")
        results.append(StateLeakage(state, states.when(state), supply_power(point.vectors, setting.vdd)))
    return results


def cell_leakage(results: list[StateLeakage]) -> float:
    """The mean over equally likely input states of the net power of the supply pins."""
    if not results:
        raise ValueError("no states")
    return sum(result.total for result in results) / len(results)
