import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
CASES = ROOT / "tests" / "cases"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "scripts"))
import char  # noqa: E402
import kit  # noqa: E402
import step_study  # noqa: E402
import char_measure as measure  # noqa: E402


def clock(rises, falls, vdd=1.8, edge=10e-9, end=None):
    """Piecewise-linear clock with the given rising and falling edge starts, low at time zero."""
    events = sorted([(time, vdd) for time in rises] + [(time, 0.0) for time in falls])
    times, values, level = [0.0], [0.0], 0.0
    for time, target in events:
        times += [time, time + edge]
        values += [level, target]
        level = target
    times.append(end or events[-1][0] + 10e-6)
    values.append(level)
    return times, values


# PERIOD MEASUREMENT
@pytest.mark.parametrize("period", [125e-6, 62.5e-6])
def test_period_of_a_known_clock(period):
    rises = [20e-6 + cycle * period for cycle in range(4)]
    times, values = clock(rises, [rise + 0.3 * period for rise in rises])
    assert measure.mean_period(times, values, 0.9) == pytest.approx(period, rel=1e-9)


def test_crossing_is_interpolated_at_the_level():
    times, values = clock([10e-6], [20e-6], edge=1e-6)
    assert measure.rising_crossings(times, values, 0.9) == [pytest.approx(10.5e-6, rel=1e-12)]
    assert measure.rising_crossings(times, values, 0.45) == [pytest.approx(10.25e-6, rel=1e-12)]


def test_falling_edges_give_another_answer():
    # The high time changes from cycle to cycle, so only rising edges give 125 us.
    rises = [10e-6, 135e-6, 260e-6]
    falls = [50e-6, 200e-6, 270e-6]
    times, values = clock(rises, falls)
    assert measure.mean_period(times, values, 0.9) == pytest.approx(125e-6, rel=1e-9)
    inverted = [1.8 - value for value in values]
    assert measure.mean_period(times, inverted, 0.9) == pytest.approx(110e-6, rel=1e-9)


def test_too_few_edges_fail():
    times, values = clock([10e-6, 135e-6], [50e-6, 175e-6])
    with pytest.raises(measure.MeasureError, match="2 rising edges, 3 needed"):
        measure.mean_period(times, values, 0.9)
    times, values = clock([10e-6, 135e-6, 260e-6], [50e-6, 175e-6, 300e-6])
    assert measure.mean_period(times, values, 0.9) == pytest.approx(125e-6, rel=1e-9)


def test_waveform_file_case():
    times, values = measure.read_waveform(CASES / "clk_125us_duty25.txt")
    assert measure.mean_period(times, values, 0.9) == pytest.approx(125e-6, rel=1e-9)


@pytest.mark.parametrize("text", ["", "time v(clk)\n", "v(clk) time\n0 0\n1 1\n", "time v(clk)\n0 0\n1e-6 nan\n",
                                  "time v(clk)\n0 0\n2e-6 1\n1e-6 0\n", "time v(clk) v(n0)\n0 0 0\n1 1 1\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "clk.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(path)


def test_garbled_waveform_case_and_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="line 7"):
        measure.read_waveform(CASES / "clk_garbled.txt")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_waveform(tmp_path / "absent.txt")


# WORST CASES
SUPPLIES = (1.62, 1.8, 1.98)
TEMPS = (0, 27, 70)


def table(changes):
    frequency = {(vdd, temp): 8.0 for vdd in SUPPLIES for temp in TEMPS}
    frequency.update(changes)
    return frequency


def test_supply_slope_picks_the_worst_half():
    # -2 %/V over the low half at 0 C against +5 %/V over the high half at 70 C, then swapped
    low_half = {(1.62, 0): 8.0 * (1 + 0.02 * 0.18)}
    high_half = {(1.98, 70): 8.0 * (1 + 0.05 * 0.18)}
    frequency = table(low_half | high_half)
    assert measure.supply_slope_pct_per_v(frequency, SUPPLIES, 1.8, TEMPS) == pytest.approx(5.0)
    frequency = table({(1.62, 70): 8.0 * (1 + 0.05 * 0.18), (1.98, 0): 8.0 * (1 + 0.02 * 0.18)})
    assert measure.supply_slope_pct_per_v(frequency, SUPPLIES, 1.8, TEMPS) == pytest.approx(5.0)


def test_supply_slope_is_relative_to_the_nominal_supply():
    frequency = table({(1.8, 27): 4.0, (1.98, 27): 4.0 * (1 + 0.03 * 0.18), (1.62, 27): 4.0})
    assert measure.supply_slope_pct_per_v(frequency, SUPPLIES, 1.8, TEMPS) == pytest.approx(3.0)


def test_temp_dev_picks_the_largest_magnitude():
    for high, low in ((1.03, 0.95), (1.05, 0.97)):
        frequency = table({(1.62, 0): 8.0 * high, (1.98, 70): 8.0 * low})
        assert measure.temp_dev_pct(frequency, (1.8, 27)) == pytest.approx(5.0)
        reordered = dict(reversed(list(frequency.items())))
        assert measure.temp_dev_pct(reordered, (1.8, 27)) == pytest.approx(5.0)


def test_reach_signs():
    assert measure.reach_low_pct(7.0, 8.0) == pytest.approx(12.5)
    assert measure.reach_high_pct(9.0, 8.0) == pytest.approx(12.5)
    assert measure.reach_low_pct(8.4, 8.0) == pytest.approx(-5.0)
    assert measure.reach_high_pct(7.6, 8.0) == pytest.approx(-5.0)


# RESISTOR TEMPERATURE FACTOR
@pytest.mark.parametrize("temp, res, factor", [(27, "typ", 0.99507), (27, "nom", 0.99507),
                                               (0, "high", 1.06719), (70, "low", 0.90107)])
def test_xhigh_tc(temp, res, factor):
    assert measure.xhigh_tc(temp, res) == pytest.approx(factor, abs=5e-6)


def test_xhigh_tc_unknown_corner_fails():
    with pytest.raises(measure.MeasureError):
        measure.xhigh_tc(27, "fast")


# CORNER OVERRIDES IN NGSPICE
def override_deck(tmp_path, lines):
    deck = tmp_path / "override.sp"
    deck.write_text(f"""override test
.include {CASES / 'override_header.spice'}
.include {CASES / 'override_cell.spice'}
{lines}
Vsupply supply 0 {{vdd}}
Xscaled supply 0 scaled
Btemp probe 0 V=temper
Rprobe probe 0 1k
.control
set num_threads=1
op
print v(supply) v(probe) @r.xscaled.r1[resistance]
print @rcheck_xhigh[resistance] @rcheck_vdd[resistance]
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}, timeout=60)
    text = done.stdout + done.stderr
    values = {name.lower(): float(value) for name, value in re.findall(r"^(\S+) = (\S+)", text, re.M)}
    return text, values


def test_later_lines_override_the_header(tmp_path):
    text, values = override_deck(tmp_path, char.overrides(1.8, 27, 0.99507))
    assert values["v(supply)"] == pytest.approx(1.8)
    assert values["v(probe)"] == pytest.approx(27)
    assert values["@r.xscaled.r1[resistance]"] == pytest.approx(995.07)
    char.check_conditions("override", text, 1.8, 27, "typ")


def test_header_values_are_caught(tmp_path):
    text, values = override_deck(tmp_path, "Rcheck_xhigh check_xhigh 0 {xhigh_tc}\nRcheck_vdd check_vdd 0 {vdd}")
    assert values["v(probe)"] == pytest.approx(70)
    with pytest.raises(char.CharError, match="not 27 C"):
        char.check_conditions("header", text, 1.8, 27, "typ")
    with pytest.raises(char.CharError, match="xhigh_tc"):
        char.check_conditions("header", text, 1.98, 70, "typ")


def test_option_temp_does_not_override(tmp_path):
    text, values = override_deck(tmp_path, ".option temp=27")
    assert values["v(probe)"] == pytest.approx(70)


# COMMAND FAILURES
def run_command(environment):
    keep = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "char.py")], capture_output=True, text=True,
                          env=keep | environment, cwd=ROOT, timeout=60)


def assert_failed_quietly(done):
    assert done.returncode != 0
    assert done.stdout == ""
    # signoff reads 'name = value' lines on either stream as figures
    assert not re.search(r"^\s*\w+\s*=", done.stderr, re.M)


def test_command_fails_without_its_environment():
    done = run_command({})
    assert_failed_quietly(done)
    assert "SIGNOFF_HEADER" in done.stderr


def test_command_fails_on_a_missing_header(tmp_path):
    done = run_command({"SIGNOFF_HEADER": str(tmp_path / "absent.spice"), "SIGNOFF_NETLIST": str(tmp_path),
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RES": "typ"})
    assert_failed_quietly(done)
    assert "missing file" in done.stderr


def test_command_fails_on_an_unknown_resistor_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    done = run_command({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RES": "fast"})
    assert_failed_quietly(done)
    assert "unknown resistor corner" in done.stderr


def test_command_fails_without_pdk_root(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_RES": "typ"}
    keep = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_") and name != "PDK_ROOT"}
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "char.py")], capture_output=True, text=True,
                          env=keep | environment, cwd=ROOT, timeout=60)
    assert_failed_quietly(done)
    assert "PDK_ROOT is not set" in done.stderr


def test_header_without_the_cell_library_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /nowhere/sky130_fd_sc_hd.spice\n")
    with pytest.raises(char.CharError, match="belongs in the \\[spice\\] include"):
        char.check_cell_library(header, {"PDK_ROOT": str(kit.pdk_root())})
    header.write_text(f'.include "{kit.cell_library()}"\n')
    char.check_cell_library(header, {"PDK_ROOT": str(kit.pdk_root())})


# RING DEVICES FOR THE LEAKAGE
RING_PORTS = {"vdd": "vdd", "vss": "vss", "iin": "ringin", "q0": "q0"}
MACRO_HEAD = """.subckt foyertimer vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk
xiref vdd vss iref ft_iref
xtrim vdd vss iref ringin trim0 trim1 trim2 trim3 trim4 trim5 ft_trim
xschmitt vdd vss q0 clk ft_schmitt
"""


def flat_macro(ring_text):
    """foyertimer with ft_ring's devices written flat, its inner nets renamed as the macro's
    extraction names them (n0 becomes xring_n0), and the other blocks as instances."""
    body = ring_text.split(".subckt ft_ring", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    lines = []
    for line in body:
        words = re.split(r"\s[;$]", line, maxsplit=1)[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        renamed = [RING_PORTS.get(net, f"xring_{net}") for net in nodes]
        lines.append(" ".join([words[0]] + renamed + words[1 + len(nodes):]))
    return MACRO_HEAD + "\n".join(lines) + "\n.ends foyertimer\n"


def probe_names(text):
    return {role: [probe.split(".")[2] for probe in probes] for role, probes in char.ring_probes(text).items()}


def test_ring_devices_in_the_schematic_written_flat():
    text = flat_macro((ROOT / "spice" / "ft_ring.spice").read_text())
    assert char.ring_probes(text) == {"leak": ["@m.xdut.xmpt2.msky130_fd_pr__pfet_01v8[id]"],
                                      "leg": ["@m.xdut.xmnr1.msky130_fd_pr__nfet_01v8[id]"]}


def test_ring_devices_in_the_extracted_form():
    # The thyristor PMOS is two fingers, one with drain and source swapped.
    text = flat_macro((CASES / "ft_ring_extracted.spice").read_text())
    assert probe_names(text) == {"leak": ["x34", "x40"], "leg": ["x29"]}


def test_ring_devices_among_other_cells_and_continuations():
    text = ("* cells\n.subckt ft_other vdd vss\nxmpt2 xring_n2 xring_q2 xring_sp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5\n"
            ".ends\n.SUBCKT FOYERTIMER VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK\n"
            "XA XRING_N2 XRING_Q2 XRING_SP2 VDD sky130_fd_pr__pfet_01v8\n+ W=2 L=0.5 $ a finger\n"
            "XB XRING_N1 XRING_QB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4\n"
            "XC XRING_N2 XRING_Q1 XRING_SP2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5\n"
            "XD XRING_N1 XRING_QB0 VSS VSS sky130_fd_pr__pfet_01v8 W=0.42 L=4\n.ENDS\n")
    assert probe_names(text) == {"leak": ["xa"], "leg": ["xb"]}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xmpt2 xring_n2 xring_q2 xring_sp2", "xmpt2 xring_n2 xring_q1 xring_sp2"),
     "gate xring_q2 between xring_n2 and xring_sp2"),
    (lambda text: text.replace("xmnr1 xring_n1 xring_qb0 vss", "xmnr1 xring_n1 xring_qb0 xring_sn1"),
     "gate xring_qb0 between vss and xring_n1"),
    (lambda text: text.replace(".subckt foyertimer", ".subckt foyertimer2"), "no subcircuit foyertimer"),
    (lambda text: text.replace("xmpt2 xring_n2 xring_q2 xring_sp2 vdd sky130_fd_pr__pfet_01v8 w=2",
                               "xmpt2 xring_n2 xring_q2 xring_sp2 vdd sky130_fd_pr__pfet_01v8 m=2 w=2"), "m=2"),
])
def test_missing_or_multiplied_ring_device_fails(change, message):
    text = change(flat_macro((ROOT / "spice" / "ft_ring.spice").read_text()))
    with pytest.raises(char.CharError, match=message):
        char.ring_probes(text)


def test_missing_probe_in_the_log_fails():
    probes = ["@m.xdut.x34.msky130_fd_pr__pfet_01v8[id]", "@m.xdut.x40.msky130_fd_pr__pfet_01v8[id]"]
    log = f"{probes[0]}[0] = -2.0e-15\n{probes[1]}[0] = 3.0e-15\n"
    assert char.read_currents(log, probes, "leak") == pytest.approx(5.0e-15)
    with pytest.raises(char.CharError, match="x40"):
        char.read_currents(log.splitlines()[0], probes, "leak")


# LEAKAGE RUN IN NGSPICE
def leak_run(folder, ring):
    """leak_pct at code 28 with the typical models and the given ft_ring written flat into the
    macro, the other cells from their schematics."""
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("\n".join(kit.model_header() + [
        ".option seed=1 gmin=1e-15 rshunt=1e12 method=gear reltol=1e-4", ".temp 27", ".param vdd=1.8",
        ".param xhigh_tc=0.99507", f'.include "{kit.cell_library()}"']) + "\n")
    cells = [(ROOT / "spice" / f"{cell}.spice").read_text() for cell in ("ft_iref", "ft_trim", "ft_schmitt")]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(cells + [flat_macro(ring.read_text())]))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    bench = char.Bench({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                        "SIGNOFF_RES": "typ", "PDK_ROOT": str(kit.pdk_root())})
    return bench.leak_pct(28), (folder / "leak_c28.log").read_text()


def test_leak_share_on_schematic_and_extracted_form(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    schematic, schematic_log = leak_run(tmp_path / "schematic", ROOT / "spice" / "ft_ring.spice")
    extracted, extracted_log = leak_run(tmp_path / "extracted", CASES / "ft_ring_extracted.spice")
    assert "xmpt2" in schematic_log and "x34" in extracted_log and "x40" in extracted_log

    # The same reset device carries the same leg current, and two fingers of the schematic's PMOS leak twice.
    leg = re.compile(r"msky130_fd_pr__nfet_01v8\[id\]\[0\]\s*=\s*(\S+)")
    assert float(leg.search(extracted_log)[1]) == pytest.approx(float(leg.search(schematic_log)[1]), rel=1e-3)
    assert extracted / schematic == pytest.approx(2.0, rel=0.01)


# STEP STUDY
def test_halving_changes_in_percent():
    assert step_study.halving_changes([124.0, 124.124, 124.0]) == [pytest.approx(0.1), pytest.approx(-0.0999, rel=1e-3)]


def test_step_study_fails_without_its_environment():
    keep = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "step_study.py")], capture_output=True, text=True,
                          env=keep, cwd=ROOT, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


# MACRO AND TARGET
def bench_for(folder, *settings):
    header = folder / "header.spice"
    header.write_text(f'.include "{kit.cell_library()}"\n')
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_RES": "typ", "PDK_ROOT": str(kit.pdk_root())}
    return char.Bench(environment, *settings)


def test_bench_takes_the_macro_and_its_target(tmp_path):
    eight = bench_for(tmp_path)
    assert (eight.macro, eight.target_us, eight.step_us) == ("foyertimer", pytest.approx(125.0), pytest.approx(0.025))
    variant = bench_for(tmp_path, "foyertimer_32k", 32.768)
    assert variant.target_us == pytest.approx(30.5176, rel=1e-5)
    assert variant.step_us == pytest.approx(0.0125, rel=1e-5)
    deck = variant.period_deck("p", 28, 1.8, 27, 80.0, variant.step_us)
    assert "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk foyertimer_32k\n" in deck
    assert "clk foyertimer\n" in eight.period_deck("p", 28, 1.8, 27, 300.0, eight.step_us)


def test_first_window_follows_the_target():
    assert char.first_window_us(0) == pytest.approx(125.0 * 0.98 / 0.70 * 1.6)
    assert char.first_window_us(63, 1e3 / 32.768) == pytest.approx(1e3 / 32.768 * 0.98 / 1.33 * 1.6)


@pytest.mark.parametrize("settings, message", [(("foyer timer", 8.0), "not a cell name"),
                                               (("foyertimer_32k", 0.0), "out of range"),
                                               (("foyertimer_32k", 327.68), "out of range")])
def test_bench_refuses_a_bad_macro_or_target(tmp_path, settings, message):
    with pytest.raises(char.CharError, match=message):
        bench_for(tmp_path, *settings)


def test_ring_devices_of_another_macro():
    text = flat_macro((ROOT / "spice" / "ft_ring.spice").read_text()).replace(".subckt foyertimer ",
                                                                              ".subckt foyertimer_32k ")
    assert char.ring_probes(text, "foyertimer_32k")["leak"] == ["@m.xdut.xmpt2.msky130_fd_pr__pfet_01v8[id]"]
    with pytest.raises(char.CharError, match="no subcircuit foyertimer"):
        char.ring_probes(text)


def test_model_parameters_carry_the_target():
    period = {(vdd, temp): 30.0 for vdd in char.SUPPLIES for temp in char.TEMPERATURES}
    values = char.model_parameters(24, 32, (32.0, 29.0), period, 1e3 / 32.768)
    assert values["target_us"] == pytest.approx(30.517578125)
    assert char.model_parameters(24, 32, (130.0, 120.0), period)["target_us"] == 125.0


def test_command_fails_on_a_bad_macro_name(tmp_path):
    keep = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    header = tmp_path / "header.spice"
    header.write_text(f'.include "{kit.cell_library()}"\n')
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_RES": "typ"}
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "char.py"), "--macro", "foyer timer"],
                          capture_output=True, text=True, env=keep | environment, cwd=ROOT, timeout=60)
    assert_failed_quietly(done)
    assert "not a cell name" in done.stderr
