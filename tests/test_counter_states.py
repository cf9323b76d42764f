import subprocess
from pathlib import Path

import pytest

from strake.spice import values

DECK = Path(__file__).resolve().parent.parent / "benches" / "counter_states.sp"
WALK_MARK = "* RECOVERY FROM EACH UNUSED STATE"


def counter_logic(state, mode):
    """Next state of the counter's flip-flops, from the equations of analog/counter.spice."""
    q = [(state >> bit) & 1 for bit in range(5)]
    mode1 = mode >> 1
    norm = int(mode == 0)
    q0 = int((mode1 or not q[3]) and (norm or not q[4]))
    bits = [q0, q[0], int(q[1] and (q[0] or q[2])), q[2], q[3]]
    return sum(bit << index for index, bit in enumerate(bits))


def logic_table():
    return [counter_logic(state, mode) for mode in range(4) for state in range(32)]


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
        "compose next_state values " + " ".join(str(value) for value in table),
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


def test_counter_logic_gives_the_long_run_figures(tmp_path):
    # cycles_to_sequence of 48-clock transistor runs, one a start, at tt
    figures = walk(tmp_path, logic_table())
    assert figures["cycles_to_sequence_m0_s0"] == 2
    assert figures["cycles_to_sequence_m0_s5"] == 7
    assert figures["cycles_to_sequence_m1_s2"] == 2
    assert figures["cycles_to_sequence_m1_s31"] == 7
    assert figures["cycles_to_sequence_m2_s9"] == 11
    assert figures["cycles_to_sequence_m3_s4"] == 12
    assert figures["cycles_to_sequence_m3_s21"] == 5
    assert figures["worst_cycles_to_sequence"] == 12
    assert figures["unused_states_run"] == 91
    assert len(starts(figures)) == 91 and set(starts(figures).values()) == {1}
    assert figures["all_recover_ok"] == 1


def test_worst_is_found_first_and_last(tmp_path):
    table = logic_table()
    chain = [0, 2, 4, 5, 6, 8, 9, 10, 11, 12, 13, 14, 17]  # unused states of mode 0, walked in turn
    for state, after in zip(chain, chain[1:]):
        table[state] = after
    figures = walk(tmp_path, table)
    counts = [value for name, value in figures.items() if name.startswith("cycles_to_sequence_")]
    assert figures["worst_cycles_to_sequence"] == max(counts) == figures["cycles_to_sequence_m0_s0"] > 12
    assert figures["all_recover_ok"] == 1

    figures = walk(tmp_path, logic_table())
    assert figures["worst_cycles_to_sequence"] == figures["cycles_to_sequence_m3_s4"] == 12


def test_parasitic_loop_fails(tmp_path):
    # the plain Johnson counter, next q2 = q1, has a loop of period 3 in mode 01
    table = logic_table()
    for mode in range(4):
        for state in range(32):
            q = [(state >> bit) & 1 for bit in range(5)]
            after = table[32 * mode + state]
            table[32 * mode + state] = (after & ~4) | (q[1] << 2)
    figures = walk(tmp_path, table)
    assert 0 in starts(figures).values()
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
    table[32 * 2 + 4] = -1
    figures = walk(tmp_path, table)
    assert starts(figures)["m2_s4"] == 0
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

