from dataclasses import dataclass

from ladcc.primitives.mos import finger_row


@dataclass
class Mirror:
    row: object
    pattern: str


def _spread(inputs, outputs):
    # the fewer units evenly among the others, either count may be zero
    total = inputs + outputs
    few, many = ("A", "B") if inputs <= outputs else ("B", "A")
    count = min(inputs, outputs)
    places = {int((index + 0.5) * total / count) for index in range(count)} if count else set()
    return "".join(few if index in places else many for index in range(total))


def _longest_run(pattern):
    return max(len(run) for run in pattern.replace("AB", "A B").replace("BA", "B A").split())


def interdigitate(inputs, outputs):
    """Unit order of an M:N mirror, a palindrome wherever the counts allow one.

    An odd:odd ratio has no palindrome, so one unit of each side sits in the middle and the centroids stay
    0.5/M + 0.5/N units apart, which is the least that such a ratio can reach.
    """
    for count in (inputs, outputs):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"a mirror needs a whole number of units on each side, got {inputs}:{outputs}")
    if inputs % 2 and outputs % 2:
        middles = ["AB", "BA"]
    else:
        middles = ["A" if inputs % 2 else "B" if outputs % 2 else ""]
    half = _spread(inputs // 2, outputs // 2)
    candidates = [side + middle + side[::-1] for side in (half, half[::-1]) for middle in middles]
    return min(candidates, key=lambda pattern: (_longest_run(pattern), not pattern.startswith("A")))


def centroid_offset(pattern):
    """Input centroid less output centroid, in units."""
    inputs = [index for index, unit in enumerate(pattern) if unit == "A"]
    outputs = [index for index, unit in enumerate(pattern) if unit == "B"]
    return sum(inputs) / len(inputs) - sum(outputs) / len(outputs)


def mirror(layout, name, device, w, l, ratio, input_net="IN", output_net="OUT", rail="VSS", cascode=None,
           inner=("MID_IN", "MID_OUT"), well=True):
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
                     order=order, well=well)
    return Mirror(row, "D" + pattern + "D")
