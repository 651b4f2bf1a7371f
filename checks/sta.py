import re
import subprocess
import tempfile
from pathlib import Path

TIMEOUT = 300


class StaError(RuntimeError):
    pass


def run(sta, script):
    """OpenSTA's whole report of one Tcl script; a time-out, a non-zero exit or a warning fails."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "check.tcl"
        path.write_text(script)
        try:
            done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(path)], capture_output=True,
                                  text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise StaError(f"OpenSTA did not end within {TIMEOUT} s") from error
    report = done.stdout + done.stderr
    if done.returncode != 0:
        raise StaError(f"OpenSTA ended with {done.returncode}: {report.strip().splitlines()[-1:]}")
    return report


def warnings(report):
    """OpenSTA's warning and error lines, for a check to refuse."""
    return re.findall(r"^(?:Warning|Error).*$", report, re.M)
