import numpy as np
import pytest

import loop

JACOBIAN = np.array([[-0.5, 0.0], [0.0, 300.0]])


def test_newton_step_known():
    shape = loop.newton_shape(loop.RingShape(1.0, 0.1, 0.3), JACOBIAN, [0.6, 40.0], [0.575, 31.2])
    assert shape.scale == pytest.approx(np.exp(0.05))
    assert shape.vw == pytest.approx(0.1 - 8.8 / 300)
    assert shape.vsat == 0.3


def test_grip_too_strong_grows_the_scale_and_too_weak_shrinks_it():
    start = loop.RingShape(1.2, 0.1, 0.3)
    assert loop.newton_shape(start, JACOBIAN, [0.65, 31.2], [0.575, 31.2]).scale > 1.2
    assert loop.newton_shape(start, JACOBIAN, [0.50, 31.2], [0.575, 31.2]).scale < 1.2


def test_newton_step_is_bounded():
    shape = loop.newton_shape(loop.RingShape(1.0, 0.1, 0.3), JACOBIAN, [0.733, 78.8], [0.2, -40.0])
    assert shape.scale == pytest.approx(np.exp(0.47))
    assert shape.vw == pytest.approx(0.02)


def test_singular_jacobian_fails():
    with pytest.raises(loop.BenchError):
        loop.newton_shape(loop.RingShape(), np.zeros((2, 2)), [0.6, 40.0], [0.575, 31.2])


def test_broyden_meets_the_secant_and_keeps_the_other_direction():
    truth = np.array([[-0.6, 20.0], [15.0, 250.0]])
    move = np.array([0.1, 0.0])
    updated = loop.broyden(JACOBIAN, move, truth @ move)
    assert updated @ move == pytest.approx(truth @ move)
    # the direction not stepped along is left as it was
    assert updated[:, 1] == pytest.approx(JACOBIAN[:, 1])


def test_broyden_without_a_step_changes_nothing():
    assert loop.broyden(JACOBIAN, [0.0, 0.0], [0.1, 3.0]) == pytest.approx(JACOBIAN)


def test_shape_move_coordinates():
    move = loop.shape_move(loop.RingShape(1.0, 0.1, 0.3), loop.RingShape(1.5, 0.15, 0.3))
    assert move == pytest.approx([np.log(1.5), 0.05])
