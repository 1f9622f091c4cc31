import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from model import loop  # noqa: E402
from training import host  # noqa: E402

# ff's ring gives up to 3.6 GHz/V, so the sweep runs 10 % past it and as far below the ring's lowest
KVCOS = numpy.linspace(2.8e9, 4.0e9, 61)
CORNERS = {name: ROOT / "tests" / "cases" / f"logic_{name}.json" for name in ("tt", "ss", "ff")}


def corner_parameters(corner):
    return host.lane_inputs(CORNERS[corner])[0]


def sweep(corner, choose=host.icp_code):
    return loop.code_sweep(corner_parameters(corner), KVCOS, choose, host.NOMINAL_PRODUCT,
                           model_bench.DESIGN_R_OHM)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_kvco_of_the_sweep_keeps_the_product_and_the_bandwidth(corner):
    rows = sweep(corner)
    worst = max(rows, key=lambda row: abs(row["product_ratio"] - 1))
    print(f"{corner}: codes {sorted({row['icp'] for row in rows})}, worst product {100 * (worst['product_ratio'] - 1):+.1f} % "
          f"at {worst['kvco_hz_per_v'] / 1e9:.2f} GHz/V, bandwidth {min(row['bandwidth_hz'] for row in rows) / 1e6:.2f} "
          f"to {max(row['bandwidth_hz'] for row in rows) / 1e6:.2f} MHz")
    for row in rows:
        assert abs(row["product_ratio"] - 1) <= 0.15, row
        assert 3e6 <= row["bandwidth_hz"] <= 8e6, row
        assert row["peaking_db"] <= 2, row


def test_the_sweep_keeps_a_code_to_spare_on_either_side():
    codes = {host.icp_code(kvco) for kvco in numpy.linspace(2.9e9, 3.7e9, 81)}
    assert min(codes) >= 1 and max(codes) <= host.CODES - 2


def test_a_table_off_centre_leaves_the_product():
    # a table 30 % low in current, as a unit left at its old value would be against the ring's KVCO
    rows = sweep("ff", choose=lambda kvco: host.icp_code(1.3 * kvco))
    assert max(abs(row["product_ratio"] - 1) for row in rows) > 0.15


def test_the_product_follows_the_code_and_the_resistor():
    found = corner_parameters("tt")
    row, = loop.code_sweep(found, [3.2e9], lambda kvco: 4, host.NOMINAL_PRODUCT, model_bench.DESIGN_R_OHM)
    expected = found.current(4) * found.filter["r_ohm"] / model_bench.DESIGN_R_OHM * 3.2e9 / host.NOMINAL_PRODUCT
    assert row["icp"] == 4 and row["product_ratio"] == pytest.approx(expected)
    halved, = loop.code_sweep(found, [3.2e9], lambda kvco: 4, host.NOMINAL_PRODUCT, 2 * model_bench.DESIGN_R_OHM)
    assert halved["product_ratio"] == pytest.approx(expected / 2)
    assert halved["bandwidth_hz"] == pytest.approx(row["bandwidth_hz"])
    with pytest.raises(ValueError):
        loop.code_sweep(found, [-3.2e9], host.icp_code, host.NOMINAL_PRODUCT, model_bench.DESIGN_R_OHM)
