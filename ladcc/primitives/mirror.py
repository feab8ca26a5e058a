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


def mirror(layout, name, device, w, l, ratio, input_net="IN", output_net="OUT", rail="VSS", cascode=None,
           inner=("MID_IN", "MID_OUT")):
    """Current mirror row D pattern D. A unit is two fingers around one drain, so the ratio counts pairs.

    With `cascode` (the cascode gate net) each unit is stacked in place: mirror, cascode, cascode, mirror,
    with the nodes between them on the `inner` nets and the mirror gates on the input drain.
    """
    pattern = interdigitate(*ratio)
    drains = {"A": input_net, "B": output_net}
    gates, regions = [rail], [rail, rail]
    if cascode is None:
        for unit in pattern:
            gates += [input_net, input_net]
            regions += [drains[unit], rail]
        gate_side, order = None, [input_net, output_net, rail]
    else:
        middles = {"A": inner[0], "B": inner[1]}
        if len({input_net, output_net, rail, cascode, *inner}) != 6:
            raise ValueError(f"a cascoded mirror needs six distinct nets, got {input_net}, {output_net}, {rail}, {cascode}, {inner}")
        for unit in pattern:
            gates += [input_net, cascode, cascode, input_net]
            regions += [middles[unit], drains[unit], middles[unit], rail]
        gate_side, order = {cascode: "bottom"}, [input_net, output_net, rail, *inner, cascode]
    gates.append(rail)
    regions.append(rail)
    row = finger_row(layout, name, device, w, l, gates, regions, up={input_net, output_net}, gate_side=gate_side,
                     order=order)
    return Mirror(row, "D" + pattern + "D", {"input": input_net, "output": output_net, "rail": rail})
