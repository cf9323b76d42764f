"""The CI script must parse: a quoting slip in its last lines once ended a whole run with a syntax error."""
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_ci_script_parses():
    result = subprocess.run(["bash", "-n", str(ROOT / ".ci" / "run")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_syntax_check_catches_an_open_quote(tmp_path):
    script = tmp_path / "run"
    script.write_text("echo 'one\nawk '{ print \"the README's\" }'\n")
    result = subprocess.run(["bash", "-n", str(script)], capture_output=True, text=True)
    assert result.returncode != 0
