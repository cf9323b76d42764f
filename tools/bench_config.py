import argparse
import sys
import tomllib
from pathlib import Path


class ConfigError(Exception):
    pass


def with_bench(text, name, like, command, minutes):
    """The configuration's text with one more command bench at its end, which holds the cells of bench like."""
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"the configuration does not parse: {error}") from None
    benches = {bench.get("name"): bench for bench in config.get("bench", [])}
    if like not in benches:
        raise ConfigError(f"the configuration has no bench {like}")
    if name in benches:
        raise ConfigError(f"the configuration already has a bench {name}")
    if '"' in command or "\\" in command:
        raise ConfigError("the command may hold no quote or backslash, since it goes into a TOML string as it is")
    if not minutes > 0:
        raise ConfigError(f"a bench needs a positive time-out, not {minutes} minutes")
    cells = ", ".join(f'"{cell}"' for cell in benches[like]["cell"])
    added = (f"\n# Added by tools/bench_config.py to this copy, outside CI.\n"
             f"[[bench]]\nname = \"{name}\"\ncell = [{cells}]\ncommand = \"{command}\"\nminutes = {minutes}\n")
    result = text.rstrip("\n") + "\n" + added
    if tomllib.loads(result)["bench"][:-1] != config["bench"]:
        raise ConfigError("the copy's own benches differ from the configuration's")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy a sign-off configuration with one more command bench.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--name", required=True)
    parser.add_argument("--like", required=True, help="bench whose cells the new one holds")
    parser.add_argument("--command", required=True)
    parser.add_argument("--minutes", type=int, required=True)
    options = parser.parse_args(argv)
    try:
        text = with_bench(options.source.read_text(), options.name, options.like, options.command, options.minutes)
    except (ConfigError, OSError) as error:
        sys.exit(f"bench_config: {error}")
    options.target.parent.mkdir(parents=True, exist_ok=True)
    options.target.write_text(text)
    print(f"bench_config: {options.target} is {options.source} with bench {options.name}")


if __name__ == "__main__":
    main()
