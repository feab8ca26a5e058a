from dataclasses import dataclass

from ladcc.primitives.mos import finger_row


@dataclass
class Mirror:
    row: object
    pattern: str
    nets: dict

    @property
    def cell(self):
        return self.row.cell


def interdigitate(inputs, outputs):
    """Unit order of an M:N mirror, with the fewer units spread evenly among the others."""
    for count in (inputs, outputs):
        if not isinstance(count, int) or count < 1:
            raise ValueError(f"a mirror needs a whole number of units on each side, got {inputs}:{outputs}")
    total = inputs + outputs
    few, many = ("A", "B") if inputs <= outputs else ("B", "A")
    count = min(inputs, outputs)
    places = {int((index + 0.5) * total / count) for index in range(count)}
    if len(places) != count:
        raise ValueError(f"cannot spread {inputs}:{outputs}")
    return "".join(few if index in places else many for index in range(total))


def mirror(layout, name, device, w, l, ratio, input_net="IN", output_net="OUT", rail="VSS"):
    """Current mirror row D pattern D. A unit is two fingers around one drain, so the ratio counts pairs."""
    pattern = interdigitate(*ratio)
    drains = {"A": input_net, "B": output_net}
    gates, regions = [rail], [rail, rail]
    for unit in pattern:
        gates += [input_net, input_net]
        regions += [drains[unit], rail]
    gates.append(rail)
    regions.append(rail)
    row = finger_row(layout, name, device, w, l, gates, regions, up={input_net, output_net},
                     order=[input_net, output_net, rail])
    return Mirror(row, "D" + pattern + "D", {"input": input_net, "output": output_net, "rail": rail})
