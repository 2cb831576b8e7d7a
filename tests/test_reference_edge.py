import numpy as np
import pytest

from benches import reference_edge
from whalock.sim import SimulationError

VDD = 1.8
PERIOD = 20e-9


def ramp(time, edges, width=50e-12):
    """A clock that rises over width at each edge and falls half a period later."""
    level = np.zeros_like(time)
    for edge in edges:
        level = np.maximum(level, np.clip((time - edge) / width, 0, 1) * (time < edge + PERIOD / 2))
    return VDD * level


def wave(lags):
    time = np.arange(0, 2 * PERIOD, 5e-12)
    edges = np.array([1e-9, 1e-9 + PERIOD])
    columns = {"time": time}
    for code, (refd, trim) in zip(reference_edge.CODES, lags):
        columns[f"v(clk{code})"] = ramp(time, edges)
        columns[f"v(refd{code})"] = ramp(time, edges + refd)
        columns[f"v(reft{code})"] = ramp(time, edges + trim)
    return columns


def test_known_delays_for_each_code():
    delays = reference_edge.edge_delays(wave([(0.3e-9, 0.5e-9), (0.3e-9, 0.85e-9)]), VDD)
    assert delays["refd_0"] == pytest.approx(0.3e-9, abs=5e-12)
    assert delays["trim_0"] == pytest.approx(0.5e-9, abs=5e-12)
    assert delays["trim_31"] == pytest.approx(0.85e-9, abs=5e-12)


def test_codes_are_not_swapped():
    delays = reference_edge.edge_delays(wave([(0.3e-9, 0.85e-9), (0.3e-9, 0.5e-9)]), VDD)
    assert delays["trim_0"] > delays["trim_31"]


def test_missing_edge_fails():
    columns = wave([(0.3e-9, 0.5e-9), (0.3e-9, 0.85e-9)])
    columns["v(reft31)"] = np.zeros_like(columns["time"])
    with pytest.raises(SimulationError):
        reference_edge.edge_delays(columns, VDD)


def test_missing_column_fails():
    columns = wave([(0.3e-9, 0.5e-9), (0.3e-9, 0.85e-9)])
    del columns["v(refd0)"]
    with pytest.raises(KeyError):
        reference_edge.edge_delays(columns, VDD)
