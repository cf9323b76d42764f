import sys
from pathlib import Path


def main(spec_folder):
    folder = Path(spec_folder)
    if not folder.is_dir():
        sys.exit(f"bench_times: {folder} does not exist")
    rows = []
    for run in sorted(path for path in folder.glob("*/*") if path.is_dir()):
        started = [path for path in run.glob("*.cmd")]
        if not started:
            continue
        begin = min(path.stat().st_mtime for path in started)
        end = max(path.stat().st_mtime for path in run.rglob("*") if path.is_file())
        rows.append((run.parent.name, run.name, end - begin))
    if not rows:
        sys.exit(f"bench_times: no bench runs under {folder}")
    print(f"{'bench':<18} {'corner':<10} {'minutes':>8}")
    for bench, corner, seconds in rows:
        print(f"{bench:<18} {corner:<10} {seconds / 60:8.1f}")
    print(f"{'all benches':<29} {sum(seconds for _, _, seconds in rows) / 60:8.1f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
