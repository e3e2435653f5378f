# ------------------------------------------------------------------------------
# test_comparator_decision.py  Clock buffer of the decision bench against the core
# ------------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUFFER = ("xclock1n", "xclock1p", "xclock2n", "xclock2p", "cwire_clk")


def device_lines(path):
    lines = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in BUFFER:
            assert words[0] not in lines, f"{path.name}: {words[0]} twice"
            lines[words[0]] = words
    return lines


def test_buffer_matches_core():
    core = device_lines(ROOT / "spice/sar_adc8_core.spice")
    bench = device_lines(ROOT / "benches/comparator_decision.spice")
    assert sorted(core) == sorted(BUFFER), "the core's comp_clk buffer has changed its devices"
    for name in BUFFER:
        assert bench.get(name) == core[name], f"{name} differs from sar_adc8_core"
