import tomllib
from pathlib import Path

import pytest

from tools import bench_config
from tools.bench_config import ConfigError

CONFIG = (Path(__file__).resolve().parent.parent / "signoff" / "strake.toml").read_text()
COMMAND = "PYTHONPATH=. python3 -u benches/loop.py loop --divide 16 --trim table --whole"


def test_copy_is_the_configuration_with_one_more_bench():
    text = bench_config.with_bench(CONFIG, "loop_n16", "loop", COMMAND, 150)
    assert text.startswith(CONFIG.rstrip("\n") + "\n")
    original, copy = tomllib.loads(CONFIG), tomllib.loads(text)
    assert copy["bench"][:-1] == original["bench"]
    assert {key: value for key, value in copy.items() if key != "bench"} == \
        {key: value for key, value in original.items() if key != "bench"}
    added = copy["bench"][-1]
    loop = next(bench for bench in original["bench"] if bench["name"] == "loop")
    assert added == {"name": "loop_n16", "cell": loop["cell"], "command": COMMAND, "minutes": 150}


@pytest.mark.parametrize("name, like, command, minutes, words", [
    ("loop", "loop", COMMAND, 150, "already"),
    ("loop_n16", "nobench", COMMAND, 150, "no bench"),
    ("loop_n16", "loop", 'echo "x"', 150, "quote"),
    ("loop_n16", "loop", COMMAND, 0, "time-out"),
])
def test_copy_refuses_a_wrong_bench(name, like, command, minutes, words):
    with pytest.raises(ConfigError, match=words):
        bench_config.with_bench(CONFIG, name, like, command, minutes)


def test_copy_refuses_a_configuration_that_does_not_parse():
    with pytest.raises(ConfigError, match="parse"):
        bench_config.with_bench(CONFIG + "\n[[bench]\n", "loop_n16", "loop", COMMAND, 150)
