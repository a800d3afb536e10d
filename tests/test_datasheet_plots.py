"""Model spectrum plot tests"""

import os
import re
import subprocess
import sys

import numpy as np

from benhold import model

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "datasheet_plots.py")


def run_model_plot(folder):
    return subprocess.run([sys.executable, SCRIPT, "--model", str(folder), "--out", str(folder)],
                          capture_output=True, text=True, check=False)


def test_ideal_quantiser_reads_its_sndr(tmp_path):
    # Quantise a full-scale sine of the model's cycle count in 1024 samples to 10 bits
    phase = 2 * np.pi * model.SNDR_CYCLES * np.arange(1024) / 1024
    codes = np.round(511.5 + 511.5 * np.sin(phase)).astype(int)
    (tmp_path / "model_sine_codes.txt").write_text("".join(f"{code}\n" for code in codes))

    result = run_model_plot(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    sndr = float(re.search(r"SNDR = ([-0-9.]+) dB", result.stdout).group(1))
    assert abs(sndr - 61.96) < 0.5
    assert (tmp_path / "model_spectrum.png").stat().st_size > 0


def test_missing_codes_fail(tmp_path):
    result = run_model_plot(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "model_sine_codes.txt is missing" in result.stderr
    assert not (tmp_path / "model_spectrum.png").exists()
