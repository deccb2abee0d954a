import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make(*arguments):
    environment = {name: value for name, value in os.environ.items() if name not in ("TEMP", "TMP", "TMPDIR")}
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_temperature_on_the_command_line_stays_out_of_iverilog():
    # a user's make tran CORNER=ss VDD=1.71 TEMP=-40 once reached iverilog as its temporary folder
    done = make("-B", "build/rtl/voudac_seq.vvp", "CORNER=ss", "VDD=1.71", "TEMP=-40", "VIN=0.955")
    assert done.returncode == 0, done.stderr
    assert "temporary file" not in done.stderr


def test_tran_without_an_input_stops():
    done = make("tran", "CORNER=tt")
    assert done.returncode != 0
    assert "VIN must be given" in done.stderr
