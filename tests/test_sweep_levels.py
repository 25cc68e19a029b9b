import re
from pathlib import Path

import post_converter
import sweep_levels

ROOT = Path(__file__).resolve().parent.parent


def committed_codes():
    text = (ROOT / "benches/cosim/tester.sv").read_text()
    body = re.search(r"function automatic int sweep_code.*?endfunction", text, re.S)[0]
    return [int(code) for code in re.findall(r"return (\d+);", body)]


def test_ideal_conversion():
    assert sweep_levels.convert(512) == 512
    assert sweep_levels.convert(0) == 0
    assert sweep_levels.convert(1023) == 1023
    assert sweep_levels.convert(700) == 700


def test_even_levels_hide_dead_low_capacitors():
    # five dead capacitors, 16 units down to 1: 0.1 V is right, 51 mV is 31 codes off
    def with_dead(code):
        residue = code - 511.5
        decisions = [residue > 0]
        for bit in range(8, -1, -1):
            weight = 0.0 if bit <= 4 else float(1 << bit)
            residue -= weight if decisions[-1] else -weight
            decisions.append(residue > 0)
        return sum(int(decision) << (9 - index) for index, decision in enumerate(decisions))
    assert with_dead(576.5) == 576
    assert with_dead(544.5) == 575


def test_committed_levels_are_the_generators_and_cover_every_fault():
    codes, found = sweep_levels.choose()
    assert committed_codes() == codes == post_converter.SWEEP_CODES
    assert found >= 1
    for fault, shift in sweep_levels.shifts(codes).items():
        assert shift >= sweep_levels.required(fault), fault


def test_a_single_level_set_fails_the_cover():
    assert sweep_levels.score([512] * 8) == -1
