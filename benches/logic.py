import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path.cwd()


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


def main():
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "tests/rtl/output_checks.sv"), str(ROOT / "tests/rtl/tb_ctrl_reset.sv")]
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "reset.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_ctrl_reset", *sources],
                       check=True)
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                check=True)
    print(f"reset_unknown_outputs = {unknown_outputs(result.stdout)}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError, subprocess.CalledProcessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
