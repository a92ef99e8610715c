import re
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path.cwd()
BUILD = ROOT / "build" / "logic"
SEED = 1

# every check the closed-loop cases print, in order
CHECKS = [
    "cold_start_15_256_injection_on",
    "cold_start_15_256_lock",
    "fcw_14335_refused",
    "fcw_16385_refused",
    "dither_4_refused",
    "injection_fallback_injection",
    "lock_loss_within_hold_and_recovery",
    "lock_loss_beyond_hold_and_recovery",
    "offset_past_code_0_cal_fail",
    "offset_past_code_0_fallback_kept",
    "offset_past_code_0_no_trim_wrap",
    "offset_past_code_63_cal_fail",
    "offset_past_code_63_fallback_kept",
    "offset_past_code_63_no_trim_wrap",
    "dead_pulse_cal_fail",
    "dead_pulse_fallback_kept",
    "dead_pulse_no_trim_wrap",
    "gain_error_and_skews_15_256_injection_on",
    "gain_error_and_skews_15_256_dtc_within_5ps",
    "gain_error_and_skews_15_256_skews_within_5ps",
    "offset_30ps_injection_on",
    "offset_30ps_skews_within_5ps",
    "cold_start_15_1_injection_on",
    "cold_start_15_1_lock",
    "cold_start_15_341_injection_on",
    "cold_start_15_341_lock",
    "cold_start_15_512_injection_on",
    "cold_start_15_512_lock",
]

CHECK_LINE = re.compile(r"^(PASS|FAIL) (\w+) \((.*)\)$")


class LogicError(RuntimeError):
    pass


def unknown_outputs(text):
    """Unknown output samples reported by the reset test, from its outputs_known line."""
    if re.search(r"^PASS outputs_known$", text, re.MULTILINE):
        return 0
    found = re.search(r"^FAIL outputs_known \((\d+) unknown of \d+ samples\)$", text, re.MULTILINE)
    if not found:
        raise LogicError("the reset test printed no outputs_known line")
    return int(found.group(1))


def check_results(text, expected):
    """Failed checks among the expected ones, from the PASS and FAIL lines the cases wrote.

    Every expected check must appear exactly once and every line must parse, since a check
    that did not run or printed garbage is no pass.
    """
    seen = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = CHECK_LINE.match(line)
        if not found:
            raise LogicError(f"unparsed check line: {line!r}")
        verdict, name, _ = found.groups()
        if name in seen:
            raise LogicError(f"check {name} reported twice")
        seen[name] = verdict
    missing = [name for name in expected if name not in seen]
    if missing:
        raise LogicError(f"checks that did not report: {', '.join(missing)}")
    unknown = [name for name in seen if name not in expected]
    if unknown:
        raise LogicError(f"checks not in the bench's list: {', '.join(unknown)}")
    return sum(seen[name] == "FAIL" for name in expected)


def cases_failed(xml_text):
    """Tests of a cocotb results file that failed or errored; a file with no test fails."""
    try:
        root = ElementTree.fromstring(xml_text)
    except ElementTree.ParseError as error:
        raise LogicError(f"the cocotb results do not parse: {error}") from error
    cases = root.findall(".//testcase")
    if not cases:
        raise LogicError("the cocotb results hold no test")
    return [case.get("name") for case in cases
            if case.find("failure") is not None or case.find("error") is not None]


def reset_test():
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "tests/rtl/output_checks.sv"), str(ROOT / "tests/rtl/tb_ctrl_reset.sv")]
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "reset.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_ctrl_reset", *sources],
                       check=True)
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                check=True)
    return unknown_outputs(result.stdout)


def closed_loop():
    from cocotb_tools.runner import get_runner

    sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cocotb")]
    checks = BUILD / "checks.txt"
    BUILD.mkdir(parents=True, exist_ok=True)
    checks.write_text("")
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="casinj_ctrl",
                 build_dir=BUILD, timescale=("1ps", "1ps"), always=True,
                 log_file=BUILD / "build.log")
    results = runner.test(test_module="test_logic", hdl_toplevel="casinj_ctrl", build_dir=BUILD,
                          test_dir=BUILD, seed=SEED, results_xml=str(BUILD / "results.xml"),
                          extra_env={"LOGIC_CHECKS": str(checks)}, log_file=BUILD / "test.log")
    failed = cases_failed(Path(results).read_text())
    if failed:
        raise LogicError(f"cocotb cases that did not run to their end: {', '.join(failed)} "
                         f"(see {BUILD / 'test.log'})")
    text = checks.read_text()
    for line in text.splitlines():
        print(line)
    return check_results(text, CHECKS)


def main():
    start = time.monotonic()
    print(f"reset_unknown_outputs = {reset_test()}")
    failures = closed_loop()
    print(f"closed-loop cases took {time.monotonic() - start:.1f} s")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, ImportError, OSError, subprocess.CalledProcessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
