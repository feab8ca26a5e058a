import math

import pytest

from benches import step
from benches.step import StepError

STEP = 1e-11
HOLD = 20e-9
TAU = 0.5e-9


def first_order(t):
    return 1 - math.exp(-t / TAU) if t > 0 else 0.0


def ringing(overshoot):
    """A second-order step whose first peak is `overshoot` above the final value."""
    zeta = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    omega = 2 * math.pi * 0.5e9

    def shape(t):
        if t <= 0:
            return 0.0
        damped = omega * math.sqrt(1 - zeta ** 2)
        phase = math.acos(zeta)
        return 1 - math.exp(-zeta * omega * t) * math.sin(damped * t + phase) / math.sqrt(1 - zeta ** 2)
    return shape


def record(shapes, height=1e-3, gain=-1000.0, rest=0.75):
    """Rows of an input that steps to height, back, to -height and back, each held HOLD, and its response."""
    levels = [height, 0.0, -height, 0.0][:len(shapes)]
    rows = []
    previous = 0.0
    output = rest
    count = int(round(len(shapes) * HOLD / STEP)) + int(round(2e-9 / STEP))
    for index in range(count + 1):
        t = index * STEP
        edge = min(max(int((t - 2e-9) // HOLD), -1), len(shapes) - 1)
        if edge < 0:
            rows.append((t, 0.0, rest))
            continue
        start = 2e-9 + edge * HOLD
        before = 0.0 if edge == 0 else levels[edge - 1]
        level = levels[edge]
        # the input ramps over 0.1 ns from its edge's start
        share = min((t - start) / 0.1e-9, 1.0)
        drive = before + share * (level - before)
        origin = rest + gain * before
        output = origin + gain * (level - before) * shapes[edge](t - start - 0.05e-9)
        rows.append((t, drive, output))
    return rows


def write(path, rows, header="time input output"):
    path.write_text(header + "\n" + "".join(f" {t:.10e} {a:.10e} {b:.10e}\n" for t, a, b in rows))
    return path


def test_first_order_edges_match_their_time_constant():
    edges = step.edges(record([first_order] * 4))
    assert len(edges) == 4
    for edge in edges:
        assert edge.rise == pytest.approx(TAU * math.log(9), rel=0.01)
        assert edge.settle == pytest.approx(TAU * math.log(100), rel=0.01)
        assert edge.overshoot == pytest.approx(0.0, abs=1e-6)
    assert edges[0].change == pytest.approx(-1.0, rel=1e-3)
    assert edges[2].change == pytest.approx(1.0, rel=1e-3)


def test_overshoot_of_a_ringing_edge():
    edges = step.edges(record([ringing(0.12), first_order, first_order, first_order]))
    assert edges[0].overshoot == pytest.approx(0.12, rel=0.01)
    assert edges[1].overshoot == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.05, 0.15), (0.15, 0.05)])
def test_worst_edge_in_both_orders(tmp_path, first, second, capsys):
    path = write(tmp_path / "step_z.txt", record([ringing(first), first_order, ringing(second), first_order]))
    assert step.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    edges = step.edges(step.read(path))
    assert float(printed["overshoot_pct"]) == pytest.approx(15.0, rel=0.01)
    assert float(printed["edges"]) == 4
    assert float(printed["rise_first_ns"]) == pytest.approx(edges[0].rise * 1e9, rel=1e-5)
    assert float(printed["rise_ns"]) == pytest.approx(max(edge.rise for edge in edges) * 1e9, rel=1e-5)
    assert float(printed["settle_ns"]) == pytest.approx(max(edge.settle for edge in edges) * 1e9, rel=1e-5)
    assert edges[0].rise != pytest.approx(edges[1].rise, rel=0.01)


@pytest.mark.parametrize("tail, settles_late", [(0.0099, False), (0.0101, True)])
def test_settling_band_just_inside_and_just_past(tail, settles_late):
    def shape(t):
        # settled at 2 ns, then a bump of `tail` at 10 ns that decides where settling ends
        value = first_order(t) if t < 2e-9 else 1.0
        return value + tail * math.exp(-((t - 10e-9) / 0.3e-9) ** 2)
    edge = step.edges(record([shape]))[0]
    assert (edge.settle > 9e-9) == settles_late


@pytest.mark.parametrize("drift, fails", [(0.0024, False), (0.0026, True)])
def test_hold_that_has_not_settled(drift, fails):
    def shape(t):
        # the output sits `drift` short of the level that it reaches at the hold's last row
        return 1.0 if t > HOLD - 0.1e-9 else first_order(t) - drift
    rows = record([shape])
    if fails:
        with pytest.raises(StepError, match="still"):
            step.edges(rows)
    else:
        step.edges(rows)


def test_missing_file_fails(tmp_path):
    assert step.main([str(tmp_path / "none.txt")]) == 1


@pytest.mark.parametrize("text, message", [
    ("time output\n 0 0.75\n", "columns"),
    ("time input output\n 0 0 0.75\n 1e-11 0 x\n 2e-11 0 0.75\n", "cannot read"),
    ("time input output\n 0 0 0.75\n 1e-11 0 nan\n 2e-11 0 0.75\n", "cannot read"),
    ("time input output\n 0 0 0.75\n 1e-11 0\n 2e-11 0 0.75\n", "cannot read"),
    ("time input output\n 0 0 0.75\n 2e-11 0 0.75\n 1e-11 0 0.75\n", "does not rise"),
    ("time input output\n 0 0 0.75\n", "fewer than three"),
    ("", "columns"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "step_z.txt"
    path.write_text(text)
    with pytest.raises(StepError, match=message):
        step.read(path)


def test_input_that_never_steps_fails():
    with pytest.raises(StepError, match="never leaves zero"):
        step.edges([(index * STEP, 0.0, 0.75) for index in range(100)])


def test_output_that_does_not_move_fails():
    rows = [(t, drive, 0.75) for t, drive, _ in record([first_order])]
    with pytest.raises(StepError, match="does not move"):
        step.edges(rows)
