# =============================================================================
# test_flow.py : figures of the flow's report script
# =============================================================================

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "flow/report.tcl"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
TECH_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"

FEEDTHROUGH = """\
module feed (CLK, A, Y);
  input CLK;
  input A;
  output Y;
  assign Y = A;
endmodule
"""

# A wire has no delay, so setup slack is 10 - 2 - 3 and hold slack 1 + 0.5.
CONSTRAINTS = """\
create_clock -name CLK -period 10 [get_ports CLK]
set_input_delay  -clock CLK -max 2.0 [get_ports A]
set_input_delay  -clock CLK -min 1.0 [get_ports A]
set_output_delay -clock CLK -max 3.0 [get_ports Y]
set_output_delay -clock CLK -min 0.5 [get_ports Y]
"""

PARASITICS = """\
*SPEF "IEEE 1481-1998"
*DESIGN "feed"
*DATE "0"
*VENDOR "0"
*PROGRAM "0"
*VERSION "0"
*DESIGN_FLOW "0"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
A I
Y O
CLK I

*D_NET A 0
*CONN
*P A I
*P Y O
*END
"""


def openroad(script, folder, **env):
    return subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", "-threads", "1", str(script)],
                          cwd=folder, env={**os.environ, **env}, capture_output=True, text=True, timeout=120)


@pytest.fixture
def design(tmp_path):
    (tmp_path / "feed.v").write_text(FEEDTHROUGH)
    (tmp_path / "build.tcl").write_text(
        f"read_lef {TECH_LEF}\nread_liberty {LIBRARY}\nread_verilog feed.v\n"
        "link_design feed\nwrite_db 6_final.odb\n")
    assert openroad(tmp_path / "build.tcl", tmp_path).returncode == 0
    (tmp_path / "feed.sdc").write_text(CONSTRAINTS)
    (tmp_path / "6_final.spef").write_text(PARASITICS)
    return tmp_path


def report(folder, mode, sdc="feed.sdc"):
    figures = folder / "figures.txt"
    result = openroad(REPORT, folder, REPORT=mode, FIGURES_FILE=str(figures), RESULTS_DIR=str(folder),
                      REPORTS_DIR=str(folder), SDC_FILE=str(folder / sdc),
                      SLOW_LIB_FILES=str(LIBRARY), FAST_LIB_FILES=str(LIBRARY))
    return result, figures


# ---- Known answers ---------------------------------------------------------------

@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_slack_of_a_feedthrough(design, corner):
    result, figures = report(design, corner)
    assert result.returncode == 0, result.stdout
    assert figures.read_text().splitlines() == [
        f"setup_slack_{corner}_ns = 5.000",
        f"hold_slack_{corner}_ns = 1.500",
    ]


def test_late_output_gives_negative_setup_slack(design):
    (design / "late.sdc").write_text(CONSTRAINTS.replace("-max 3.0", "-max 13.0"))
    result, figures = report(design, "slow", "late.sdc")
    assert result.returncode == 0, result.stdout
    assert figures.read_text().splitlines()[0] == "setup_slack_slow_ns = -5.000"


# ---- Missing or garbled input ----------------------------------------------------

def test_unconstrained_design_fails(design):
    (design / "bare.sdc").write_text("create_clock -name CLK -period 10 [get_ports CLK]\n")
    result, figures = report(design, "slow", "bare.sdc")
    assert result.returncode != 0
    assert not figures.exists()


def test_garbled_parasitics_fail(design):
    (design / "6_final.spef").write_text("*SPEF\n*D_NET A zero\n")
    result, figures = report(design, "slow")
    assert result.returncode != 0
    assert not figures.exists()


@pytest.mark.parametrize("mode", ["route", "slow"])
def test_missing_layout_fails(design, mode):
    (design / "6_final.odb").unlink()
    result, figures = report(design, mode)
    assert result.returncode != 0
    assert not figures.exists()


@pytest.mark.parametrize("mode", ["route", "fast"])
def test_garbled_layout_fails(design, mode):
    (design / "6_final.odb").write_bytes(b"not a database" * 100)
    (design / "figures.txt").write_text("route_violations = 0\n")
    result, figures = report(design, mode)
    assert result.returncode != 0
    assert not figures.exists()


def test_unknown_report_fails(design):
    result, figures = report(design, "typical")
    assert result.returncode != 0
    assert not figures.exists()
