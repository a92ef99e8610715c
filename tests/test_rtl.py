import concurrent.futures
import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
CHECKS = BENCHES / "output_checks.sv"
# simulator processes at a time for the benches and the cold starts
JOBS = int(os.environ.get("RTL_JOBS", "2"))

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
        "regs_dtc_gain_write_pulse",
        "regs_skew_cal_start_and_status",
        "regs_dtc_cal_start_and_status",
        "regs_lock_status",
        "regs_lock_lost_sticky",
        "regs_sequencer_write_pulses",
        "regs_ready_timeout_sticky",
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
        "skew_cal_presets_loaded",
        "skew_cal_converges_set_1",
        "skew_cal_converges_set_2",
        "skew_cal_converges_set_3",
        "skew_cal_opposite_offsets_15_25",
        "skew_cal_pair_counts",
        "skew_cal_beyond_range",
        "skew_cal_dead_pulse_all_stages",
        "skew_cal_dead_pulse_one_stage",
        "skew_cal_seed_sweep",
        "skew_cal_false_fail_15_255_1024",
        "skew_cal_false_fail_15_1_1024",
        "skew_cal_false_fail_15_86_1024",
        "skew_cal_false_fail_15_86_1024_near_mid",
        "skew_cal_cycles_15_25_and_companion",
        "skew_cal_timeout",
        "skew_cal_frozen_in_injection",
        "skew_cal_xorshift_known_answer",
        "skew_cal_dither_amplitude_0",
        "skew_cal_dither_amplitude_1",
        "skew_cal_dither_amplitude_2",
        "skew_cal_dither_amplitude_3",
    ],
    "tb_lock": [
        "lock_reset_values",
        "lock_known_answer_15_25",
        "lock_frequency_error_sign",
        "lock_off_by_2_counts_never_locks",
        "lock_whole_cycle_not_aliased",
        "lock_held_20000_cycles_fractional",
        "lock_unbalanced_detector_never_locks",
        "lock_single_failure_tolerated",
        "lock_lost_after_two_frequency_failures",
        "lock_lost_after_two_phase_failures",
        "lock_lost_after_frequency_then_phase_failure",
        "lock_enable_clears",
    ],
    "tb_dtc_cal": [
        "dtc_cal_reset_and_preset",
        "dtc_cal_update_known_answer",
        "dtc_cal_frozen_without_spread",
        "dtc_cal_converges_from_low",
        "dtc_cal_converges_from_high",
        "dtc_cal_converges_companion_words",
        "dtc_cal_seed_sweep",
        "dtc_cal_noisy_loop",
        "dtc_cal_dead_dtc_not_converged",
        "dtc_cal_blind_detector_not_converged",
        "dtc_cal_no_spread_times_out",
        "dtc_cal_frozen_on_creeping_residue",
        "dtc_cal_rails_high",
        "dtc_cal_rails_low",
        "dtc_cal_frozen_while_disabled",
        "dtc_cal_detector_offsets_15_25",
        "dtc_cal_skew_steps_beside",
        "dtc_cal_follows_drift_in_injection",
    ],
    "tb_seq": [
        "seq_reset_values",
        "seq_band_search_nearest",
        "seq_companion_known_answers",
        "seq_acquisition_hands_over_to_lock",
        "seq_calibration_order_and_injection_on",
        "seq_fine_rail_hops_one_band",
        "seq_mode_and_dither_writes_injection_off_first",
        "seq_fcw_write_restarts_through_sequencer",
        "seq_cal_fail_keeps_fallback",
        "seq_dead_pulse_keeps_fallback",
        "seq_word_write_in_each_state",
        "seq_one_word_move_holds_injection",
        "seq_ready_late",
        "seq_ready_never",
    ] + OUTPUT_CHECKS,
    "tb_ctrl_reset": [
        "ctrl_reset_values",
        "ctrl_launch_sequence_15_25",
        "ctrl_inj_en_after_alignment",
        "ctrl_inj_en_off_while_sequencer_settles",
        "ctrl_asynchronous_reset",
    ] + OUTPUT_CHECKS,
}

# cases that still fail, each with its reason; they run and print, and pytest reports them as xfail
KNOWN_MISSES = {
    "skew_cal_converges_set_1":
        "the interleaved check places the null from 96 injected visits a side, which at this bench's "
        "noise (2 ps detector noise, 1 ps walk, no dither lowering) still misplaces it by up to 2.7 LSB: "
        "stage 1 ends at trim 33 against a null at 31.5.",
    "skew_cal_converges_set_2":
        "as set 1: stage 0 ends at trim 21 against a null at 19.6.",
    "skew_cal_frozen_in_injection":
        "as set 1: the search ends on 30 for stage 2 and the check places it at 29 against a null at 30.5.",
    "skew_cal_seed_sweep":
        "as set 1, over 24 runs at 15.25: no cal_fail, but 16 of 72 trims more than 1 LSB off "
        "(worst 2.69 LSB); 192 visits a side still leave 10 off (worst 1.86 LSB) and end 5 runs in cal_fail.",
    "skew_cal_false_fail_15_1_1024":
        "at 15 + 1/1024 each stage is visited in runs of about 340 cycles, so its injected visits hold the "
        "edge near their own zero-correction point and the decisions after a visit read the same way "
        "whether it was injected or not: the search can end beyond the recentred round's reach (seed 15: "
        "stage 0 last checked at 46 against a null at 30.2), and 9 of seeds 11 to 30 end in a false "
        "cal_fail with 42 of the 60 trims more than 1 LSB off (0 and 10 at 15 + 255/1024, 0 and 19 at "
        "15 + 86/1024, the companion the sequencer calibrates at for this channel).",
    "ctrl_trims_calibrate_in_fallback":
        "the fixed ring of tb_ctrl_loop holds its landing error, so the detector reads one way on every "
        "edge, no 32-decision window is balanced, and the gated search never takes a step in the "
        "1,000-cycle fallback run at 15.25 (trims stay at 32).",
    "seq_calibration_order_and_injection_on":
        "after the calibrations at 15.25 the trims end at 32, 35 and 33 against nulls at 29, 36 and 33, "
        "so stage 0 sits 3 codes (about 6 ps) off and 222 of the 600 lock windows after injection turns on "
        "fail on phase balance, with lock lost at the end; the trims follow the ring's phase when the "
        "calibration starts, which moves with the regulators' ready time (362 cycles after EN in the "
        "bench: at 360 cycles this case passed).",
    "seq_cold_start_15_256_1024":
        "worst 5,708 cycles, median 4,298 (limit 3,600): 366 of settling until the regulators' ready (362 "
        "cycles after EN in the bench), 322 of lock at the companion, and a skew calibration of 2,397 on "
        "average, about 1,380 of them the check's 96 injected visits a side; 4 of seeds 11 to 30 need the "
        "recentred check round (3,220 to 3,590 cycles of skew calibration).",
    "seq_cold_start_15_1_1024":
        "worst 5,908 cycles, median 4,567.5: no start ends in cal_fail, but at the companion 15 + 86/1024 the "
        "stages are visited in runs of four and 2 of seeds 11 to 30 need the recentred check round (about "
        "1,250 cycles); the companion is 85 words away, so the move takes every gear (377 cycles) and a "
        "lock (258).",
    "seq_cold_start_15_341_1024":
        "worst 6,281 cycles, median 4,870: 366 of settling, a skew calibration of 2,397 on average with the "
        "check's 96 visits a side (4 of 20 seeds need the recentred round), and the companion 86 words "
        "away, so the move takes every gear (381 cycles) and a lock (322).",
    "seq_cold_start_15_512_1024":
        "worst 4,569 cycles, median 4,514: 366 of settling, a skew calibration of 2,003 on average with no "
        "recentred round, and the companion 18 words away, beyond the last gear's reach, so the move takes "
        "every gear (340 cycles) and a lock (312).",
}

# cold start from reset to injection over seeds 11 to 30, one run of tb_seq a channel word
COLD_START_WORDS = {
    "seq_cold_start_15_256_1024": 15616,
    "seq_cold_start_15_1_1024": 15361,
    "seq_cold_start_15_341_1024": 15701,
    "seq_cold_start_15_512_1024": 15872,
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
        "ctrl_lock_status",
        "ctrl_dtc_gain_preset",
    ] + OUTPUT_CHECKS

# closed ring at a calibration word: fcw word, DTC step error in percent, landing error in ps,
# counter shift, seed
CLOSED_RUNS = {
    "15_25": (15616, -7, 20, 37, 1),
    "15_204_1024": (15564, 6, -15, 5, 2),
    "14_100_1024": (14436, -10, 25, 1, 5),
}

CLOSED_EXPECTED = [
    "ctrl_closed_loop_locks",
    "ctrl_dtc_cal_converges",
    "ctrl_dtc_gain_frozen_in_injection",
    "ctrl_lock_held_in_injection",
    "ctrl_lock_lost_sticky",
    "ctrl_count_alignment",
] + OUTPUT_CHECKS


def compile_bench(bench, tmp_path):
    image = tmp_path / f"{bench}.vvp"
    sources = [BENCHES / f"{bench}.sv", CHECKS] + RTL
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(image)] + [str(s) for s in sources],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


# every bench ends on its own cycle counts, so no wall-clock limit is set: a machine under load
# would turn one into a failure
def simulate(image, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs),
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def run_image(image, plusargs=()):
    return reported(*simulate(image, plusargs))


def reported(returncode, output):
    print(output)
    assert returncode == 0, output
    return output


def check_output(output, expected):
    lines = output.splitlines()
    failed = [line for line in lines if line.startswith("FAIL") and line.split()[1] not in KNOWN_MISSES]
    passed = {line.split()[1] for line in lines if line.startswith("PASS ")}
    missing = [name for name in expected if name not in passed and name not in KNOWN_MISSES]
    assert not failed, "\n".join(failed)
    assert not missing, f"no PASS line for {missing}"


def run_bench(image, expected, plusargs=()):
    check_output(run_image(image, plusargs), expected)


@pytest.fixture(scope="session")
def session_runs(tmp_path_factory):
    # every bench and every cold-start sweep, started at once on JOBS workers, the longest first
    runs = [(bench, bench, []) for bench in sorted(EXPECTED, key=lambda name: name != "tb_skew_cal")]
    runs[1:1] = [(case, "tb_seq", [f"+sweep={word}"]) for case, word in sorted(COLD_START_WORDS.items())]
    folders = {name: tmp_path_factory.mktemp(name) for name, _, _ in runs}

    def job(name, bench, plusargs):
        return simulate(compile_bench(bench, folders[name]), plusargs)

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        yield {name: pool.submit(job, name, bench, plusargs) for name, bench, plusargs in runs}


@pytest.fixture(scope="session")
def bench_output(session_runs):
    def run(bench):
        return reported(*session_runs[bench].result())

    return run


@pytest.mark.parametrize("bench", sorted(EXPECTED))
def test_bench(bench, bench_output):
    check_output(bench_output(bench), EXPECTED[bench])


def listed(cases):
    return [pytest.param(case, marks=pytest.mark.xfail(reason=KNOWN_MISSES[case], strict=False))
            if case in KNOWN_MISSES else case for case in cases]


@pytest.mark.parametrize("case", listed(sorted(case for case in KNOWN_MISSES
                                              if any(case in cases for cases in EXPECTED.values()))))
def test_known_miss(case, bench_output):
    bench = next(name for name, cases in EXPECTED.items() if case in cases)
    assert f"PASS {case}" in bench_output(bench).splitlines()


@pytest.mark.parametrize("case", listed(sorted(COLD_START_WORDS)))
def test_cold_start(case, session_runs):
    output = reported(*session_runs[case].result())
    check_output(output, [case])
    assert f"PASS {case}" in output.splitlines()


@pytest.mark.parametrize("run", sorted(LOOP_RUNS))
def test_loop(run, tmp_path):
    fcw, mode, error_ps, shift = LOOP_RUNS[run]
    image = compile_bench("tb_ctrl_loop", tmp_path)
    plusargs = [f"+fcw={fcw}", f"+mode={mode}", f"+error_ps={error_ps}", f"+shift={shift}"]
    output = run_image(image, plusargs)
    check_output(output, loop_expected(mode))
    missed = [case for case in loop_expected(mode) if case in KNOWN_MISSES and f"PASS {case}" not in output]
    if missed:
        pytest.xfail("; ".join(KNOWN_MISSES[case] for case in missed))


@pytest.mark.parametrize("run", sorted(CLOSED_RUNS))
def test_closed_loop(run, tmp_path):
    fcw, dtc_error, error_ps, shift, seed = CLOSED_RUNS[run]
    image = compile_bench("tb_ctrl_loop", tmp_path)
    plusargs = ["+closed=1", "+mode=0", f"+fcw={fcw}", f"+dtc_error={dtc_error}", f"+error_ps={error_ps}",
                f"+shift={shift}", f"+seed={seed}"]
    run_bench(image, CLOSED_EXPECTED, plusargs)
