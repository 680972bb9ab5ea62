"""The swing definition on made-up sweeps, and the sweep parser."""

import math

import pytest

from bostart.sizing import spice, swing

NETWORKS = {"n": ("a", "b"), "p": ("c",)}


def point(vref, gain=1e-3, margins=(0.1, 0.1, 0.1), vocm=None):
    saturation = 0.1
    devices = {name: (saturation + swing.MARGIN + margin, saturation)
               for name, margin in zip(("a", "b", "c"), margins)}
    return {"vref": vref, "vocm": vref if vocm is None else vocm, "gain": gain, "devices": devices}


def sweep(count=11, **changes):
    points = [point(0.1 * index) for index in range(count)]
    for index, replacement in changes.items():
        points[int(index[1:])] = replacement
    return points


def test_whole_sweep_inside():
    assert swing.extract(sweep(), NETWORKS) == pytest.approx((1.0, 0.0, 1.0))


def test_one_network_is_enough():
    points = sweep(p5=point(0.5, margins=(-0.01, 0.1, 0.1)))
    assert swing.extract(points, NETWORKS)[0] == pytest.approx(1.0)


def test_margin_just_inside_and_just_past():
    held = sweep(p5=point(0.5, margins=(0.001, 0.1, -0.01)))
    assert swing.extract(held, NETWORKS)[0] == pytest.approx(1.0)
    broken = sweep(p4=point(0.4, margins=(-0.001, 0.1, -0.01)))
    assert swing.extract(broken, NETWORKS) == pytest.approx((0.5, 0.5, 1.0))


def test_gain_just_above_and_just_below_the_fraction():
    held = sweep(p5=point(0.5, gain=1e-3 * swing.GAIN_FRACTION * 1.001))
    assert swing.extract(held, NETWORKS)[0] == pytest.approx(1.0)
    broken = sweep(p3=point(0.3, gain=1e-3 * swing.GAIN_FRACTION * 0.999))
    assert swing.extract(broken, NETWORKS) == pytest.approx((0.6, 0.4, 1.0))


def test_positive_feedback_sign_is_outside():
    points = sweep(p3=point(0.3, gain=-2e-3))
    assert swing.extract(points, NETWORKS) == pytest.approx((0.6, 0.4, 1.0))


@pytest.mark.parametrize("cut, expected", [(3, (0.6, 0.4, 1.0)), (7, (0.6, 0.0, 0.6))])
def test_longest_run_in_either_order(cut, expected):
    points = sweep(**{f"p{cut}": point(0.1 * cut, margins=(-0.1, -0.1, -0.1))})
    assert swing.extract(points, NETWORKS) == pytest.approx(expected)


def test_width_is_taken_in_output_cm_not_vref():
    points = [point(0.1 * index, vocm=min(0.1 * index, 0.7)) for index in range(11)]
    assert swing.extract(points, NETWORKS) == pytest.approx((0.7, 0.0, 0.7))


@pytest.mark.parametrize("broken", [
    [],
    sweep(p4=dict(point(0.4), gain=math.nan)),
    sweep(p4=point(0.4, vocm=math.inf)),
    sweep(p4=point(0.25)),
    [point(0.1 * index, gain=-1e-3) for index in range(5)],
    [point(0.1 * index, margins=(-1, -1, -1)) for index in range(5)],
])
def test_garbled_or_empty_sweeps_fail(broken):
    with pytest.raises(ValueError):
        swing.extract(broken, NETWORKS)


def test_missing_device_fails():
    points = sweep()
    del points[2]["devices"]["c"]
    with pytest.raises(ValueError, match="no c"):
        swing.extract(points, NETWORKS)


def printed(kind, count=2):
    names = swing.devices(kind)
    lines = []
    for index in range(count):
        fields = " ".join("0.5 0.1" for _ in names)
        lines += [f"point {0.01 * index} {0.01 * index} {fields}", "gain 0.001"]
    return "\n".join(lines)


def test_parser_reads_points_and_gains():
    points = swing.parse("noise\n" + printed("proposed") + "\nmore noise", "proposed", "here")
    assert len(points) == 2
    assert points[1]["vref"] == pytest.approx(0.01)
    assert points[0]["devices"]["xp1"] == (0.5, 0.1)


@pytest.mark.parametrize("output", [
    "",
    "point 0 0 0.5",
    printed("proposed") + "\npoint 0.02 0.02",
    printed("proposed").replace("gain 0.001", "gain"),
    printed("proposed").replace("gain 0.001", "gain nonsense", 1),
    printed("conventional").replace("gain 0.001", "", 1),
])
def test_parser_refuses_garbled_output(output):
    with pytest.raises(spice.SimulationError):
        swing.parse(output, "proposed", "here")
