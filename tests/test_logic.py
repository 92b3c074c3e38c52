# =============================================================================
# test_logic.py : controller testbench in Icarus at both averaging depths
# =============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("average", [8, 1])
def test_controller_bench(tmp_path, average):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Psugtar_ctrl_tb.CAL_AVG={average}", "-o", image,
                    ROOT / "rtl/sugtar_ctrl.sv", ROOT / "tests/logic/sugtar_ctrl_tb.sv"], check=True)
    log = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300, check=True).stdout
    failures = re.search(r"^failures = (\d+)$", log, re.M)
    unknown = re.search(r"^unknown_outputs = (\d+)$", log, re.M)
    assert failures and unknown, log
    assert int(failures[1]) == 0, log
    assert int(unknown[1]) == 0, log
