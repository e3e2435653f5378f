# ------------------------------------------------------------------------------
# test_comparator_hold.py  Clock buffer of the comparator benches against the core
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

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


@pytest.mark.parametrize("bench", ["comparator_hold", "comparator_decision"])
def test_buffer_matches_core(bench):
    core = device_lines(ROOT / "spice/sar_adc8_core.spice")
    bench = device_lines(ROOT / "benches" / f"{bench}.spice")
    assert sorted(core) == sorted(BUFFER), "the core's comp_clk buffer has changed its devices"
    for name in BUFFER:
        assert bench.get(name) == core[name], f"{name} differs from sar_adc8_core"
