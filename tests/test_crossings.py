import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from crossings import pending_rows, verdicts  # noqa: E402

OUTPUT = """trim ss_cold_high: code=31, node_headroom_mv=12.5
row decision_noise, missed on the schematic: 1.7 LSB (at most 1) at ss_cold_high
row memory_stability, met on the schematic: 0 % (at most 5) at ss_cold_high
row ripple, not measured: 1 of 1 runs gave no value: at ff_hot_low, the command of bench ac exited with 1
Not a sign-off. Schematic of bias_dac, mirror_tree, replica, strongarm
"""


def test_verdicts_in_order():
    assert verdicts(OUTPUT) == [("decision_noise", "missed"), ("memory_stability", "met"), ("ripple", "not measured")]


def test_unread_verdict_fails():
    with pytest.raises(ValueError):
        verdicts("row ripple, passed somehow\n")


def test_no_rows_gives_nothing():
    assert verdicts("trim tt: the command of bench trim exited with 1\n") == []


def test_pending_rows_only_spec_keys():
    text = ("# comment\nlayout  not drawn\nbatten_ladder:spec:noise  2.79 nA\n"
            "batten_ladder:spec:decision_noise  1.87 LSB\nbatten_ladder:liberty:tt/present  none\n")
    assert pending_rows(text) == {"noise", "decision_noise"}
