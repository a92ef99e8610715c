import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
CHECKS = BENCHES / "output_checks.sv"

OUTPUT_CHECKS = [
    "outputs_known",
    "outputs_change_on_falling_edge_only",
    "outputs_steady_after_rising_edge",
]

EXPECTED = {
    "tb_dsm": [
        "dsm_known_answer_15_25",
        "dsm_known_answer_15_plus_1_1024",
        "dsm_known_answer_16_0",
        "dsm_stage_run_15_plus_1_1024",
        "dsm_sweep_15_25",
        "dsm_sweep_15_plus_1_1024",
        "dsm_sweep_16_0",
        "dsm_sweep_14_0",
        "dsm_sweep_15_341_1024",
        "dsm_sweep_15_1023_1024",
        "dsm_sweep_gain_9_7",
        "dsm_sweep_gain_full",
        "dsm_sweep_gain_small",
        "dsm_rebase",
    ],
    "tb_regs": [
        "regs_reset_values",
        "regs_fcw_limits_accepted",
        "regs_fcw_out_of_range_refused",
        "regs_dither_out_of_range_refused",
        "regs_fields",
        "regs_trim_write_pulse",
    ],
    "tb_lf": [
        "lf_integral_sign_early_rises",
        "lf_integral_sign_late_falls",
        "lf_hold_without_update",
        "lf_fallback_proportional",
        "lf_injection_integral_only",
        "lf_saturation_top",
        "lf_saturation_bottom",
        "lf_saturation_fallback",
    ],
    "tb_bank_dither": [
        "bank_dither_average_constant",
        "bank_dither_average_moving",
    ],
    "tb_skew_cal": [
        "skew_cal_sign",
        "skew_cal_mean_held",
        "skew_cal_saturation_top",
        "skew_cal_saturation_limits",
        "skew_cal_frozen_without_update",
        "skew_cal_xorshift_known_answer",
        "skew_cal_dither_amplitude_0",
        "skew_cal_dither_amplitude_1",
        "skew_cal_dither_amplitude_2",
        "skew_cal_dither_amplitude_3",
    ],
    "tb_ctrl_reset": [
        "ctrl_reset_values",
        "ctrl_launch_sequence_15_25",
        "ctrl_inj_en_after_alignment",
        "ctrl_asynchronous_reset",
    ] + OUTPUT_CHECKS,
}

# fcw word, mode (1 injection), landing error in ps (positive: ring early), counter shift
LOOP_RUNS = {
    "15_25_injection": (15616, 1, 20, 37),
    "15_25_fallback": (15616, 0, -20, -5),
    "15_plus_1_1024": (15361, 1, -15, 63),
    "16_0": (16384, 1, 10, 20),
    "14_0_fallback": (14336, 0, 25, 1),
    "15_341_1024": (15701, 1, 5, 50),
    "15_1023_1024_fallback": (16383, 0, -8, 31),
}


def loop_expected(mode):
    trims = "ctrl_trims_frozen_in_injection" if mode else "ctrl_trims_calibrate_in_fallback"
    return [
        "ctrl_count_alignment",
        "ctrl_dsm_lands_on_ring_edge",
        "ctrl_inj_en",
        "ctrl_fine_sign",
        trims,
        "ctrl_status_tracking",
    ] + OUTPUT_CHECKS


def compile_bench(bench, tmp_path):
    image = tmp_path / f"{bench}.vvp"
    sources = [BENCHES / f"{bench}.sv", CHECKS] + RTL
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(image)] + [str(s) for s in sources],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def run_bench(image, expected, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs),
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0, output
    lines = output.splitlines()
    failed = [line for line in lines if line.startswith("FAIL")]
    passed = {line.split()[1] for line in lines if line.startswith("PASS ")}
    missing = [name for name in expected if name not in passed]
    assert not failed, "\n".join(failed)
    assert not missing, f"no PASS line for {missing}"


@pytest.mark.parametrize("bench", sorted(EXPECTED))
def test_bench(bench, tmp_path):
    run_bench(compile_bench(bench, tmp_path), EXPECTED[bench])


@pytest.mark.parametrize("run", sorted(LOOP_RUNS))
def test_loop(run, tmp_path):
    fcw, mode, error_ps, shift = LOOP_RUNS[run]
    image = compile_bench("tb_ctrl_loop", tmp_path)
    plusargs = [f"+fcw={fcw}", f"+mode={mode}", f"+error_ps={error_ps}", f"+shift={shift}"]
    run_bench(image, loop_expected(mode), plusargs)
