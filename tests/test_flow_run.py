import os
import re
import subprocess
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
FLOW = PROJECT / "flow"
RUN = FLOW / "run.sh"


def run_flow(tmp_path, *arguments, environment=None):
    work = tmp_path / "work"
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "orfs"), PDK_ROOT=str(tmp_path / "pdk"))
    if environment is not None:
        env = environment
    result = subprocess.run(["bash", str(RUN), str(work), *arguments], capture_output=True, text=True,
                            env=env, timeout=60)
    return result, work


def flow_settings(tmp_path, *assignments):
    printer = tmp_path / "print.mk"
    printer.write_text("print:\n"
                       "\t@echo DESIGN_NAME=$(DESIGN_NAME)\n"
                       "\t@echo VERILOG_FILES=$(VERILOG_FILES)\n"
                       "\t@echo SDC_FILE=$(SDC_FILE)\n"
                       "\t@echo ABC_CLOCK_PERIOD_IN_PS=$(ABC_CLOCK_PERIOD_IN_PS)\n"
                       "\t@echo CORE_UTILIZATION=$(CORE_UTILIZATION)\n"
                       "\t@echo NUM_CORES=$(NUM_CORES)\n")
    result = subprocess.run(["make", "-s", "-f", str(FLOW / "config.mk"), "-f", str(printer), *assignments, "print"],
                            capture_output=True, text=True, cwd=tmp_path, timeout=60)
    settings = dict(line.split("=", 1) for line in result.stdout.splitlines())
    return result, settings


def config_designs():
    text = (FLOW / "config.mk").read_text()
    match = re.search(r"^FLOW_DESIGNS := (.+)$", text, re.M)
    assert match, "config.mk lists no designs"
    return match.group(1).split()


# DESIGN CHOICE IN RUN.SH
def test_unknown_design_fails_before_the_work_folder(tmp_path):
    result, work = run_flow(tmp_path, "nokit")
    assert result.returncode == 2
    assert "unknown design 'nokit'" in result.stderr
    assert not work.exists()


def test_extra_argument_fails(tmp_path):
    result, work = run_flow(tmp_path, "ft_trim_search", "slow")
    assert result.returncode == 2
    assert "usage" in result.stderr
    assert not work.exists()


@pytest.mark.parametrize("design", config_designs())
def test_every_configured_design_passes_the_name_check(tmp_path, design):
    # Without FLOW_HOME the script stops at its next check, so a design that gets there was accepted.
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result, work = run_flow(tmp_path, design, environment=environment)
    assert result.returncode != 0
    assert "unknown design" not in result.stderr
    assert "FLOW_HOME is not set" in result.stderr
    assert (FLOW / f"{design}.mk").is_file()
    assert (FLOW / f"{design}.sdc").is_file()
    assert (PROJECT / "rtl" / f"{design}.sv").is_file()


# SETTINGS IN CONFIG.MK
def test_counter_is_the_default_design(tmp_path):
    result, settings = flow_settings(tmp_path)
    assert result.returncode == 0, result.stderr
    assert settings["DESIGN_NAME"] == "ft_wake_counter"
    assert settings["VERILOG_FILES"] == str(PROJECT / "rtl" / "ft_wake_counter.sv")
    assert settings["SDC_FILE"] == str(FLOW / "ft_wake_counter.sdc")
    assert settings["ABC_CLOCK_PERIOD_IN_PS"] == ""
    assert settings["CORE_UTILIZATION"] == "35"
    assert settings["NUM_CORES"] == "2"


def test_trim_search_takes_its_own_files(tmp_path):
    result, settings = flow_settings(tmp_path, "FLOW_DESIGN=ft_trim_search")
    assert result.returncode == 0, result.stderr
    assert settings["DESIGN_NAME"] == "ft_trim_search"
    assert settings["VERILOG_FILES"] == str(PROJECT / "rtl" / "ft_trim_search.sv")
    assert settings["SDC_FILE"] == str(FLOW / "ft_trim_search.sdc")
    assert settings["NUM_CORES"] == "2"


def test_unknown_design_fails_in_the_configuration(tmp_path):
    result, settings = flow_settings(tmp_path, "FLOW_DESIGN=nokit")
    assert result.returncode != 0
    assert "unknown design 'nokit'" in result.stderr
    assert settings == {}


def test_synthesis_period_matches_the_clock(tmp_path):
    # ABC takes ps and the SDC ns, so a slip by a factor of 1000 either way shows here.
    result, settings = flow_settings(tmp_path, "FLOW_DESIGN=ft_trim_search")
    sdc = (FLOW / "ft_trim_search.sdc").read_text()
    period_ns = float(re.search(r"^set clk_period (\S+)$", sdc, re.M).group(1))
    assert period_ns == pytest.approx(31.25)
    assert float(settings["ABC_CLOCK_PERIOD_IN_PS"]) == pytest.approx(period_ns * 1000)
