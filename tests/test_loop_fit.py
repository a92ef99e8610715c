import numpy as np
import pytest

import loop

JACOBIAN = np.array([[-0.5, 0.0], [0.0, 60.0]])


def test_newton_step_known():
    start = loop.RingShape(scale=1.0, vw=0.5, vsat=0.3, ratio=1.0)
    shape = loop.newton_shape(start, JACOBIAN, [0.6, 40.0], [0.575, 31.2])
    assert shape.scale == pytest.approx(np.exp(0.05))
    assert shape.ratio == pytest.approx(np.exp(-8.8 / 60))
    assert (shape.vw, shape.vsat) == (0.5, 0.3)


def test_grip_too_strong_grows_the_scale_and_too_weak_shrinks_it():
    start = loop.RingShape(scale=1.2)
    assert loop.newton_shape(start, JACOBIAN, [0.65, 31.2], [0.575, 31.2]).scale > 1.2
    assert loop.newton_shape(start, JACOBIAN, [0.50, 31.2], [0.575, 31.2]).scale < 1.2


def test_d_too_large_and_too_small_move_the_ratio_apart():
    start = loop.RingShape(ratio=1.0)
    assert loop.newton_shape(start, JACOBIAN, [0.575, 40.0], [0.575, 31.2]).ratio < 1.0
    assert loop.newton_shape(start, JACOBIAN, [0.575, 20.0], [0.575, 31.2]).ratio > 1.0


def test_newton_step_is_bounded():
    shape = loop.newton_shape(loop.RingShape(), JACOBIAN, [0.733, 78.8], [0.2, -40.0])
    assert shape.scale == pytest.approx(np.exp(0.47))
    assert shape.ratio == pytest.approx(np.exp(-0.4))


def test_singular_jacobian_fails():
    with pytest.raises(loop.BenchError):
        loop.newton_shape(loop.RingShape(), np.zeros((2, 2)), [0.6, 40.0], [0.575, 31.2])


def test_broyden_meets_the_secant_and_keeps_the_other_direction():
    truth = np.array([[-0.6, 0.02], [15.0, 45.0]])
    move = np.array([0.1, 0.0])
    updated = loop.broyden(JACOBIAN, move, truth @ move)
    assert updated @ move == pytest.approx(truth @ move)
    assert updated[:, 1] == pytest.approx(JACOBIAN[:, 1])


def test_broyden_without_a_step_changes_nothing():
    assert loop.broyden(JACOBIAN, [0.0, 0.0], [0.1, 3.0]) == pytest.approx(JACOBIAN)


def test_shape_move_coordinates():
    move = loop.shape_move(loop.RingShape(scale=1.0, ratio=1.0),
                           loop.RingShape(scale=1.5, ratio=0.8))
    assert move == pytest.approx([np.log(1.5), np.log(0.8)])
