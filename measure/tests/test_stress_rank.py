"""Stress ranking tests"""

import numpy as np
import pytest

from measure import spicenet, top
from measure.tests.test_top import NETLIST


def test_ranking_agrees_with_pair_stress():
    devices = spicenet.kit_devices(NETLIST)
    time = np.linspace(0, 1, 5)
    plot = {"time": time, "v(in)": np.full(5, 0.5), "v(xdut.mid)": np.array([0, 0, 0.2, 0, 0]), "v(out)": np.full(5, 1.9)}
    rows = top.device_stress(plot, devices)
    worst, where = top.pair_stress(plot, devices)

    # check the order and the place of the peak
    assert rows[0][0] == pytest.approx(worst)
    assert rows[0][1] in where
    assert [row[0] for row in rows] == sorted((row[0] for row in rows), reverse=True)
    assert len(rows) == len(devices)
