"""Logic developer testbench in Icarus"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_logic_testbench_passes():
    print("running make -C logic check")
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "logic"), "check"],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr
    summary = re.search(r"logic_tb passed = (\d+) failed = (\d+)", result.stdout)
    assert summary, "the testbench printed no summary line"
    passed, failed = map(int, summary.groups())
    assert passed > 0
    assert failed == 0


# Co-simulation output delays
# The corner picks the routed delays, and the pins must cross half the swing
# that long after CLK does. The pins' output inverters need the kit's models.
CORNERS = {"slow": (1.62, "ss", -40), "typical": (1.80, "tt", 27), "fast": (1.98, "ff", 85)}
EXPECTED = ("expected_output", "expected_address", "expected_strobe", "expected_sample")
FIGURES = EXPECTED + ("t14_delay_ns", "f0_delay_ns", "t14_fall_delay_ns", "f0_fall_delay_ns",
                      "comp_clk_delay_ns", "comp_clk_fall_delay_ns", "a5_delay_ns",
                      "sample_rise_delay_ns", "sample_fall_delay_ns",
                      "guard1_after_strobe_ns", "guard10_after_strobe_ns")
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


def read_delays(text):
    """Figures of the delay deck's log, each found exactly once."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}[ \t]*=[ \t]*(\S+)", text, re.M)
        assert len(found) == 1, f"{name} appears {len(found)} times in the log"
        figures[name] = float(found[0])
    return figures


def run_delay_deck(tmp_path, corner):
    # Fill in $ROOT as signoff does, which ngspice leaves in a model's strings
    for name in ("cal_logic_cosim.spice", "logic_delays.spice"):
        text = (ROOT / "benches" / name).read_text()
        text = text.replace("$ROOT/benches/", f"{tmp_path}/").replace("$ROOT", str(ROOT))
        (tmp_path / name).write_text(text)
    (tmp_path / ".spiceinit").write_text("set ng_nomodcheck\nset ngbehavior=hsa\nset num_threads=1\n")
    deck = (ROOT / "benches" / "cosim_delay.sp").read_text().replace("$ROOT/benches/", f"{tmp_path}/")
    title, rest = deck.split("\n", 1)
    supply, process, temperature = CORNERS[corner]
    path = tmp_path / f"cosim_delay_{corner}.sp"
    path.write_text(f"{title}\n.lib {MODELS} {process}\n.temp {temperature}\n.param vddd={supply}\n{rest}")
    print(f"running the delay deck at {process}, {supply} V, {temperature} C")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr[-2000:]
    return read_delays(result.stdout)


def test_cosim_delays_follow_the_corner(tmp_path):
    print("running make -C logic cosim")
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "logic"), "cosim"],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    delays = {corner: run_delay_deck(tmp_path, corner) for corner in CORNERS}
    for corner, figures in delays.items():
        print(f"{corner}: {figures}")
        checks = {"t14_delay_ns": "expected_output", "f0_delay_ns": "expected_output",
                  "t14_fall_delay_ns": "expected_output", "f0_fall_delay_ns": "expected_output",
                  "comp_clk_delay_ns": "expected_strobe", "comp_clk_fall_delay_ns": "expected_strobe",
                  "a5_delay_ns": "expected_address",
                  "sample_rise_delay_ns": "expected_sample", "sample_fall_delay_ns": "expected_sample"}
        for name, expected in checks.items():
            assert abs(figures[name] - figures[expected] * 1e9) < 0.02, f"{name} at {corner}"
        # The comparator regenerates just after COMP_CLK's pin rises, and the
        # breakpoint guards must lie from that edge to 450 ps after it
        assert abs(figures["guard1_after_strobe_ns"]) < 0.005, f"first guard at {corner}"
        assert abs(figures["guard10_after_strobe_ns"] - 0.45) < 0.005, f"last guard at {corner}"
    for name in EXPECTED:
        assert delays["slow"][name] > delays["typical"][name] > delays["fast"][name]


def test_delay_log_needs_every_figure():
    log = "\n".join(f"{name} = 1.0" for name in FIGURES)
    assert read_delays(log)["f0_delay_ns"] == 1.0
    with pytest.raises(AssertionError):
        read_delays(log.replace("f0_delay_ns = 1.0", "f0_delay_ns = "))
    with pytest.raises(AssertionError):
        read_delays(log + "\nt14_delay_ns = 2.0")
    with pytest.raises(ValueError):
        read_delays(log.replace("f0_delay_ns = 1.0", "f0_delay_ns = late"))
