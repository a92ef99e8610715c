import pytest

import loop


def presets(**options):
    return loop.logic_presets(9, 206.0, 397.0, (26, 26, 26), loop.DITHER_REGISTER,
                              loop.LOOP_GAIN_REGISTER & 0xf, **options)


def test_reset_registers_are_the_logic_reset_values():
    values = presets()
    assert values["LOOP_GAIN_RESET"] == 0x418
    assert values["DITHER_RESET"] == 2
    assert values["MODE_RESET"] == 1


def test_aligned_start_injects_at_the_third_edge(tmp_path):
    sequence = loop.launch_sequence(tmp_path, presets(), 8)
    assert loop.first_injected(sequence) == loop.ALIGNING_EDGES == 2
    assert all(row[2] for row in sequence[2:])


def test_reset_start_injects_at_the_sixth_edge(tmp_path):
    sequence = loop.launch_sequence(tmp_path, presets(aligning=False), 8)
    assert loop.first_injected(sequence) == 5


def test_both_starts_run_the_same_modulator_pattern(tmp_path):
    aligned = loop.launch_sequence(tmp_path, presets(), 10, "aligned")
    reset = loop.launch_sequence(tmp_path, presets(aligning=False), 10, "reset")
    # the modulator leaves reset two edges earlier in the aligned start, past the synchroniser
    assert [row[:2] for row in aligned[:9]] == [row[:2] for row in reset[2:11]]


def test_fallback_probe_never_injects(tmp_path):
    sequence = loop.launch_sequence(tmp_path, presets(injection_mode=False), 8)
    assert not any(row[2] for row in sequence)
    with pytest.raises(loop.BenchError):
        loop.first_injected(sequence)
