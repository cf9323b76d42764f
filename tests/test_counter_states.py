import subprocess
from pathlib import Path

import pytest

from strake.spice import values

DECK = Path(__file__).resolve().parent.parent / "benches" / "counter_states.sp"
WALK_MARK = "* RECOVERY FROM EACH UNUSED STATE"


def counter_logic(state, mode, bit3_cleared=True):
    """Next state of the counter's flip-flops, from the equations of analog/counter.spice."""
    q0, q1, q2, q3, tc = [(state >> bit) & 1 for bit in range(5)]
    mode1, mode0 = mode >> 1, mode & 1
    by8, by9 = int(not mode1 and not mode0), int(not mode1 and mode0)
    bit0 = int(not tc and not q0)
    bit1 = int(not tc and q1 != q0)
    bit2 = int(not tc and q2 != (q1 and q0))
    bit3 = int((not tc or not bit3_cleared) and (q3 or (q2 and q1 and q0)))
    terminal = int(not tc and ((q2 and q1 and ((by8 and not q0) or (by9 and q0))) or (mode1 and q3 and not q0)))
    return bit0 | bit1 << 1 | bit2 << 2 | bit3 << 3 | terminal << 4


def logic_table(**options):
    return [counter_logic(state, mode, **options) for mode in range(4) for state in range(32)]


def walk(tmp_path, table, sequence_ok=(1, 1, 1, 1), mismatches=0, bad_levels=0, edge_errors=0):
    """Figures of the deck's recovery walk over a given transition table, without the transistor runs."""
    text = DECK.read_text()
    start = text.index(WALK_MARK)
    body = text[start:text.index(".endc", start)]
    deck = "\n".join([
        "* recovery walk of counter_states",
        "v1 a 0 1",
        "r1 a 0 1k",
        ".control",
        "op",
        "setplot const",
        "compose next_state values " + " ".join(f"({value})" for value in table),  # a bare -1 would subtract
        "compose sequence_ok values " + " ".join(str(value) for value in sequence_ok),
        f"let mismatches = {mismatches}",
        f"let bad_levels = {bad_levels}",
        f"let edge_errors = {edge_errors}",
        body,
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "walk.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "walk.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return values(result.stdout)


def starts(figures):
    return {name[len("recovers_ok_"):]: value for name, value in figures.items() if name.startswith("recovers_ok_")}


def test_counter_logic_gives_the_transistor_figures(tmp_path):
    # cycles_to_sequence of bench counter_states at every corner
    figures = walk(tmp_path, logic_table())
    assert figures["cycles_to_sequence_m0_s7"] == 8
    assert figures["cycles_to_sequence_m0_s22"] == 8
    assert figures["cycles_to_sequence_m1_s15"] == 1
    assert figures["cycles_to_sequence_m1_s23"] == 9
    assert figures["cycles_to_sequence_m2_s24"] == 10
    assert figures["cycles_to_sequence_m3_s13"] == 2
    assert figures["cycles_to_sequence_m3_s31"] == 10
    assert figures["worst_cycles_to_sequence"] == 10
    assert figures["unused_states_run"] == 91
    assert len(starts(figures)) == 91 and set(starts(figures).values()) == {1}
    assert figures["all_recover_ok"] == 1


def test_worst_is_found_first_and_last(tmp_path):
    table = logic_table()
    chain = [7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19]  # unused states of mode 0, walked in turn
    for state, after in zip(chain, chain[1:]):
        table[state] = after
    figures = walk(tmp_path, table)
    counts = [value for name, value in figures.items() if name.startswith("cycles_to_sequence_")]
    assert figures["worst_cycles_to_sequence"] == max(counts) == figures["cycles_to_sequence_m0_s7"] > 12
    assert figures["all_recover_ok"] == 1

    figures = walk(tmp_path, logic_table())
    assert figures["worst_cycles_to_sequence"] == figures["cycles_to_sequence_m3_s31"] == 10


def test_parasitic_loop_fails(tmp_path):
    # bit 3 not cleared by tc holds mode 10 in states 8 to 15, where tc rises every eighth clock
    figures = walk(tmp_path, logic_table(bit3_cleared=False))
    assert starts(figures)["m2_s9"] == 0
    assert figures["all_recover_ok"] == 0


def test_wrong_period_fails_its_mode(tmp_path):
    table = logic_table()
    table[32:64] = table[0:32]  # mode 01 counting by 8
    figures = walk(tmp_path, table)
    results = starts(figures)
    assert all(value == 0 for name, value in results.items() if name.startswith("m1_"))
    assert all(value == 1 for name, value in results.items() if not name.startswith("m1_"))
    assert figures["all_recover_ok"] == 0


def test_missing_transition_fails(tmp_path):
    table = logic_table()
    table[32 * 2 + 12] = -1
    figures = walk(tmp_path, table)
    assert starts(figures)["m2_s12"] == 0
    assert figures["all_recover_ok"] == 0


def test_short_table_fails(tmp_path):
    figures = walk(tmp_path, logic_table()[:64])
    assert figures["all_recover_ok"] == 0


def test_failed_count_run_fails_its_mode(tmp_path):
    figures = walk(tmp_path, logic_table(), sequence_ok=(1, 1, 0, 1))
    results = starts(figures)
    assert all(value == 0 for name, value in results.items() if name.startswith("m2_"))
    assert all(value == 1 for name, value in results.items() if not name.startswith("m2_"))
    assert figures["all_recover_ok"] == 0


@pytest.mark.parametrize("fault", ["mismatches", "bad_levels", "edge_errors"])
def test_transistor_run_faults_fail(tmp_path, fault):
    figures = walk(tmp_path, logic_table(), **{fault: 1})
    assert figures["all_recover_ok"] == 0

