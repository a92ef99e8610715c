import numpy as np
import pytest

import loop


def presets():
    return loop.logic_presets(9, 206.0, 397.0, (33, 21, 47), loop.DITHER_REGISTER,
                              loop.LOOP_GAIN_REGISTER & 0xf)


def deck(tmp_path, kit_drivers=True):
    netlist = tmp_path / "leaves.spice"
    netlist.write_text("* no leaves\n")
    env = {"header": tmp_path / "header.spice", "netlist": netlist, "vdd": 1.8}
    run = loop.Run("transistor", tmp_path / "logic.vvp", stop=1e-9, kit_drivers=kit_drivers,
                   held=loop.held_codes(presets()))
    return loop.write_deck(env, tmp_path, run)


def test_held_codes_are_levels_and_the_loop_codes_buffers(tmp_path):
    lines = deck(tmp_path)
    # trim0 = 33 = 0b100001: bits 5 and 0 high
    assert "v_TRIM0_5 s_TRIM0_5 0 1.8" in lines
    assert "v_TRIM0_4 s_TRIM0_4 0 0.0" in lines
    assert "v_TRIM0_0 s_TRIM0_0 0 1.8" in lines
    assert "v_C_3 s_C_3 0 1.8" in lines and "v_C_0 s_C_0 0 1.8" in lines
    assert not any(line.startswith(("xb_trim", "xb_coarse")) for line in lines)
    # the fine word, the modulator, the DTC code and the stage stay on kit buffers
    for net in ("fine_7", "dsm_0", "dtc_code_8", "stg_1", "dith0_2"):
        assert any(line.startswith(f"xb_{net} ") and "sky130_fd_sc_hd__buf_2" in line
                   for line in lines)
    # the logic's own held outputs are saved, so that the run can check them
    assert any("v(a_trim2_5)" in line for line in lines if line.startswith("save"))


def test_behavioural_drivers_ignore_the_held_codes(tmp_path):
    lines = deck(tmp_path, kit_drivers=False)
    assert not any(line.startswith("v_TRIM0_") for line in lines)
    assert any(line.startswith("bb_trim0_5 ") for line in lines)


def held_data(values, vdd=1.8):
    time = np.linspace(0, 50e-9, 501)
    data = {"time": time}
    for name, width, _, key in loop.HELD_CODES:
        for net in loop.bits(name, width):
            bit = int(net.rsplit("_", 1)[1])
            data[f"v(a_{net})"] = np.full(time.size, vdd if (values[key] >> bit) & 1 else 0.0)
    return data


def test_a_held_code_that_stays_passes():
    run = loop.Run("transistor", None, stop=50e-9, held=loop.held_codes(presets()))
    loop.check_held(held_data(presets()), run, 1.8)


def test_a_held_code_that_moves_fails():
    run = loop.Run("transistor", None, stop=50e-9, held=loop.held_codes(presets()))
    data = held_data(presets())
    data["v(a_trim1_1)"][300:] = 1.8
    with pytest.raises(loop.BenchError, match="trim1"):
        loop.check_held(data, run, 1.8)


def char_deck(tmp_path):
    netlist = tmp_path / "leaves.spice"
    netlist.write_text("* no leaves\n")
    env = {"header": tmp_path / "header.spice", "netlist": netlist, "vdd": 1.8}
    run = loop.char_run("char_fine", [(0, 9, 64, 0), (2, 9, 192, 256)], (0, 63, 32), 30e-9)
    return loop.write_deck(env, tmp_path, run)


def test_a_characterisation_run_has_sources_in_place_of_the_logic(tmp_path):
    lines = char_deck(tmp_path)
    assert not any(line.startswith(("ain ", "alogic ", "aout ")) for line in lines)
    # the trims from the start: line 1 at 63, line 2 at 32
    assert "vc_trim1_5 a_trim1_5 0 1.8" in lines and "vc_trim1_0 a_trim1_0 0 1.8" in lines
    assert "vc_trim2_5 a_trim2_5 0 1.8" in lines and "vc_trim2_4 a_trim2_4 0 0.0" in lines
    assert "vc_stg_1 a_stg_1 0 1.8" in lines and "vc_inj_en a_inj_en 0 0.0" in lines
    # every code still reaches the core through its kit buffer
    assert any(line.startswith("xb_fine_7 a_fine_7 ") for line in lines)


def test_a_step_comes_after_the_reference_transition_that_the_logic_counted(tmp_path):
    lines = char_deck(tmp_path)
    fine = next(line for line in lines if line.startswith("vc_fine_7 "))
    # 64 to 192: bit 7 rises at the second transition, half a period after the first edge
    at = loop.REF_DELAY + loop.T_REF / 2 + loop.CODE_LAG
    assert fine == f"vc_fine_7 a_fine_7 0 pwl(0.00000e+00 0 {at:.5e} 0 {at + 50e-12:.5e} 1.8)"
    dtc = next(line for line in lines if line.startswith("vc_dtc_code_8 "))
    assert f"{at + 50e-12:.5e} 1.8" in dtc


def test_a_characterisation_run_needs_its_first_codes():
    with pytest.raises(loop.BenchError):
        loop.char_run("char_fine", [(2, 9, 192, 256)], (0, 63, 32), 30e-9)
