import numpy as np
import pytest

import loop
import measure


def ring_data(frequency, stop, vreg=1.5):
    time = np.arange(0, stop, 1e-12)
    node = vreg * (0.5 + 0.5 * np.sin(2 * np.pi * frequency * time))
    return {"time": time, "v(xana.xcore.vreg_o)": np.full(time.size, vreg),
            "v(xana.xcore.n0)": node}


def test_whole_steps_read_a_slow_ring():
    stop = loop.REF_DELAY + loop.T_REF
    data = ring_data(250e6, stop)
    with pytest.raises(measure.MeasureError):
        loop.segment_frequencies(data, stop)
    low, high = loop.whole_step_frequencies(data, stop)
    assert low == pytest.approx(250e6, rel=1e-3)
    assert high == pytest.approx(250e6, rel=1e-3)


def test_whole_steps_agree_with_the_windows_on_a_fast_ring():
    stop = loop.REF_DELAY + loop.T_REF
    data = ring_data(762.5e6, stop)
    assert loop.whole_step_frequencies(data, stop) == pytest.approx(
        loop.segment_frequencies(data, stop), rel=1e-3)


def test_whole_steps_fail_without_edges():
    stop = loop.REF_DELAY + loop.T_REF
    data = ring_data(762.5e6, stop)
    data["v(xana.xcore.n0)"] = np.zeros(data["time"].size)
    with pytest.raises(measure.MeasureError):
        loop.whole_step_frequencies(data, stop)
