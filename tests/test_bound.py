"""Bound of the channel and rejection rows"""

import json
import math

import pytest

from bareareasizer import bound, cli, predict, sizing
from conftest import CASES, HAND, ROOT

LIMITS = ROOT / "signoff" / "gm1_z1_tile.limits.toml"
CHANNEL_HZ = 20e6
REJECTION_DB = 15.0

# Extracted tile of the hand sizing, tt, 2 GHz (run compare_extracted_tt_2g)
EXTRACTED = CASES / "extracted_tile_hand_tt_2g.json"
RHO_TOLERANCE = 0.1
HALF_WIDTH_TOLERANCE = 0.10


def hand_rejection(half_width_mhz, rho):
    """Both sides of a first-order band written out: |H|^2 = 1 / (1 + ((f - fc) / b)^2), fc = fLO - rho b."""
    shift = rho * half_width_mhz
    upper = (1 + ((100 + shift) / half_width_mhz) ** 2) / (1 + ((5 + shift) / half_width_mhz) ** 2)
    lower = (1 + ((100 - shift) / half_width_mhz) ** 2) / (1 + ((5 - shift) / half_width_mhz) ** 2)
    return 10 * math.log10(min(upper, lower))


@pytest.mark.parametrize("spread, rho, expected_db", [
    # The widest b is spread x 10 / (1 - rho) MHz, 16.707 and 15.385 MHz, and the upper side is the worse
    (1.37, 0.18, 15.014),
    (1.00, 0.35, 15.175),
])
def test_first_order_rejection_by_hand(spread, rho, expected_db):
    narrowest = 10 / (1 - rho)
    by_hand = hand_rejection(spread * narrowest, rho)
    left = bound.channel_rejection([(narrowest * 1e6, rho), (spread * narrowest * 1e6, rho)], CHANNEL_HZ)
    print(f"spread {spread}, rho {rho}: {left:.3f} dB, by hand {by_hand:.3f} dB, written out {expected_db} dB")
    assert left == pytest.approx(by_hand, abs=1e-9)
    assert by_hand == pytest.approx(expected_db, abs=1e-3)


@pytest.mark.parametrize("spread, rho_limit", [(1.37, 0.18), (1.10, 0.31), (1.00, 0.36)])
def test_largest_rho_of_each_spread(spread, rho_limit):
    largest = bound.largest_rho(spread, CHANNEL_HZ, REJECTION_DB)
    print(f"spread {spread}: largest rho {largest:.4f}, expected about {rho_limit}")
    assert largest == pytest.approx(rho_limit, abs=0.005)


# Corners where the narrowest b is not the binding one. b (1 - rho) is 9.0 and 7.7 MHz, so the
# scale is 10 / 7.7 = 1.2987 and the scaled b are 100 / 7.7 = 12.987 and 100 / 7 = 14.286 MHz.
# At rho 0.1 the upper side is worse, (1 + 7.8^2) / (1 + 0.485^2) = 50.06, 17.00 dB.
# At rho 0.3 the upper side is worse, (1 + 7.3^2) / (1 + 0.65^2) = 38.17, 15.82 dB.
# Scaling to the narrowest b instead (10 / 9) leaves the second edge at 8.56 MHz and reads 16.86 dB.
UNEQUAL = [(10e6, 0.1), (11e6, 0.3)]
UNEQUAL_SCALE = 10 / 7.7
UNEQUAL_CORNER_DB = [17.00, 15.82]


def implied_scale(points, rejection_db, low=0.5, high=3.0):
    """Scale of every half-width at which the worst corner leaves rejection_db, by bisection."""
    for _ in range(100):
        middle = (low + high) / 2
        left = min(bound.first_order_rejection(middle * width, rho) for width, rho in points)
        low, high = (middle, high) if left > rejection_db else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_least_edge_sets_the_scale(order):
    points = UNEQUAL if order == "given" else UNEQUAL[::-1]
    left = bound.channel_rejection(points, CHANNEL_HZ)
    print(f"corners in {order} order: {left:.3f} dB, by hand {min(UNEQUAL_CORNER_DB):.2f} dB")

    # Check each corner at the hand scale
    for (width, rho), expected_db in zip(UNEQUAL, UNEQUAL_CORNER_DB):
        by_hand = bound.first_order_rejection(UNEQUAL_SCALE * width, rho)
        print(f"b {width / 1e6:g} MHz, rho {rho}: {by_hand:.3f} dB at scale {UNEQUAL_SCALE:.4f}")
        assert by_hand == pytest.approx(expected_db, abs=0.01)
    assert left == pytest.approx(min(UNEQUAL_CORNER_DB), abs=0.01)

    # Check the edges at the scale the result implies
    scale = implied_scale(points, left)
    edges = [scale * width * (1 - rho) for width, rho in points]
    print(f"implied scale {scale:.4f}, edges " + ", ".join(f"{edge / 1e6:.3f}" for edge in edges) + " MHz")
    assert scale == pytest.approx(UNEQUAL_SCALE, rel=1e-6)
    assert all(edge >= CHANNEL_HZ / 2 * (1 - 1e-9) for edge in edges)
    assert min(edges) == pytest.approx(CHANNEL_HZ / 2, rel=1e-6)


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("rho, has_band", [(1 - 1e-6, True), (1.0, False)])
def test_rho_of_one_at_the_wider_corner_leaves_no_band(order, rho, has_band):
    points = [(10e6, 0.1), (11e6, rho)]
    points = points if order == "given" else points[::-1]
    left = bound.channel_rejection(points, CHANNEL_HZ)
    print(f"rho {rho:.6f} at the wider corner, {order} order: {left}")
    assert (left is not None) is has_band


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_centre_above_flo_binds_on_its_own_edge(order):
    print("a centre 0.3 half-widths above fLO leaves its edge b (1 - 0.3) from fLO, and so sets the scale")
    points = [(10e6, -0.3), (11e6, 0.1)]
    points = points if order == "given" else points[::-1]
    left = bound.channel_rejection(points, CHANNEL_HZ)

    # Scale by hand: the first corner's edge is 7 MHz, so every band grows by 10 / 7
    scale = 10 / 7
    by_hand = min(bound.first_order_rejection(scale * 10e6, -0.3), bound.first_order_rejection(scale * 11e6, 0.1))
    print(f"{order} order: {left:.3f} dB, by hand {by_hand:.3f} dB")
    assert left == pytest.approx(by_hand, abs=0.01)
    assert implied_scale(points, left) == pytest.approx(scale, rel=1e-6)


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("rho, has_band", [(-1 + 1e-6, True), (-1.0, False)])
def test_centre_a_half_width_above_flo_leaves_no_band(order, rho, has_band):
    points = [(10e6, 0.1), (11e6, rho)]
    points = points if order == "given" else points[::-1]
    left = bound.channel_rejection(points, CHANNEL_HZ)
    print(f"rho {rho:.6f} at the wider corner, {order} order: {left}")
    assert (left is not None) is has_band


@pytest.mark.parametrize("points, message", [
    ([], "no corner"),
    ([(10e6, 0.1), (0.0, 0.3)], "must be positive"),
    ([(10e6, 0.1), (-11e6, 0.3)], "must be positive"),
    ([(10e6, 0.1), (11e6, float("nan"))], "not a number"),
])
def test_garbled_corner_fails(points, message):
    print(f"corners {points} must be refused")
    with pytest.raises(bound.BoundError, match=message):
        bound.channel_rejection(points, CHANNEL_HZ)


def _points(spread, rho):
    return [bound.Point("narrow", 1e9, 0j, -rho * 12e6, 12e6, rho),
            bound.Point("wide", 1e9, 0j, -rho * spread * 12e6, spread * 12e6, rho)]


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("step, holds", [(-1e-4, True), (1e-4, False)])
def test_just_past_the_largest_rho_the_rows_cannot_hold(order, step, holds):
    largest = bound.largest_rho(1.37, CHANNEL_HZ, REJECTION_DB)
    points = _points(1.37, largest + step)
    points = points if order == "given" else points[::-1]
    (setting,) = bound.settings(points, CHANNEL_HZ, REJECTION_DB)
    print(f"rho {largest + step:.4f}, corners in {order} order: {setting.rejection_db:.3f} dB, "
          f"narrowest {setting.narrowest}, widest {setting.widest}")
    assert setting.holds is holds
    assert (setting.narrowest, setting.widest) == ("narrow", "wide")
    assert setting.spread == pytest.approx(1.37)


def test_rho_of_one_leaves_no_band():
    print("a centre a whole half-width below fLO leaves fLO outside the band at any capacitor")
    (setting,) = bound.settings(_points(1.2, 1.0), CHANNEL_HZ, REJECTION_DB)
    assert setting.rejection_db is None and not setting.holds


def test_bad_half_width_fails():
    with pytest.raises(bound.BoundError, match="must be positive"):
        bound.first_order_rejection(0.0, 0.2)


def test_rho_against_the_extracted_tile(needs_ngspice):
    print("rho and half-width of the hand sizing at tt and 2 GHz against the fit of its extracted tile")
    figures = json.loads(EXTRACTED.read_text())["figures"]["2"]
    fitted_rho = -figures["fc_offset_mhz"] / figures["half_width_mhz"]
    (stage,) = bound.stages(sizing.load(HAND), corners=("tt",))
    item = bound.point(stage, 2e9)
    print(f"rho {item.rho:.3f} against {fitted_rho:.3f} extracted, half-width {item.half_width_hz / 1e6:.2f} "
          f"against {figures['half_width_mhz']:.2f} MHz")
    assert abs(item.rho - fitted_rho) <= RHO_TOLERANCE
    assert abs(item.half_width_hz / 1e6 - figures["half_width_mhz"]) <= HALF_WIDTH_TOLERANCE * figures["half_width_mhz"]


def test_bound_prints_every_corner_and_setting(capsys, needs_ngspice):
    print("bareareasizer bound on the committed sizing")
    assert cli.main(["bound"]) == 0
    out = capsys.readouterr().out
    table = [line for line in out.splitlines() if line.startswith("| ") and " GHz" not in line]
    corners = [line for line in table if line.split("|")[1].strip() in predict.spice.CORNERS]
    settings = [line for line in table if "hold together" in line]
    print(f"{len(corners)} corner rows, {len(settings)} LO settings")
    assert len(corners) == 15 and len(settings) == 3


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("{\"option\": \"miller\"", "not valid JSON"),
])
def test_missing_or_garbled_sizing_fails(capsys, tmp_path, text, message):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    print(f"a {'missing' if text is None else 'garbled'} sizing file must exit 2")
    assert cli.main(["bound", "--sizing", str(path)]) == 2
    assert message in capsys.readouterr().err


def test_specification_without_the_channel_row_fails(capsys, tmp_path):
    limits = predict.read_limits(LIMITS)
    del limits["bw_mhz"]
    with pytest.raises(predict.SpecError, match="bw_mhz"):
        bound.bound(sizing.load(HAND), limits)
