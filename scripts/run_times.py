"""Run times of a signoff run"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def seconds(start, end):
    return end.stat().st_mtime - start.stat().st_mtime


def timed(root, start_name, end_name):
    """Times from each start file to the end file beside it, by configuration, stage and
    bench, for the run folders of every bench run."""
    found = defaultdict(list)
    for start in sorted(root.glob(f"*/**/{start_name}")):
        end = start.with_name(end_name)
        parts = start.relative_to(root).parts
        if not end.is_file() or "spec" not in parts:
            continue
        at = parts.index("spec")
        stage = "spec" if at == 1 else f"fault {parts[2]}"
        found[(parts[0], stage, parts[at + 1])].append(seconds(start, end))
    return found


def collect(root):
    """Deck times, and the wall time of each command bench from its command line to the
    end of its log."""
    return timed(root, "run.sp", "run.log"), timed(root, "command.log.cmd", "command.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff", type=Path,
                        help="folder that holds one folder per configuration")
    args = parser.parse_args()

    print(f"run_times: reading run folders under {args.root}", file=sys.stderr)
    decks, walls = collect(args.root)
    if not decks:
        sys.exit(f"run_times: no ngspice run folder under {args.root}")

    print("| configuration | stage | bench | ngspice runs | run-seconds | longest run | command wall time |")
    print("|---|---|---|---|---|---|---|")
    total = 0.0
    for key in sorted(decks, key=lambda key: (key[0], key[1] != "spec", -sum(decks[key]))):
        times = decks[key]
        total += sum(times)
        wall = f"{max(walls[key]):.0f} s" if walls.get(key) else ""
        print(f"| {key[0]} | {key[1]} | {key[2]} | {len(times)} | {sum(times):.0f} | "
              f"{max(times):.0f} s | {wall} |")
    print(f"| all | | | {sum(len(times) for times in decks.values())} | {total:.0f} | | |")


if __name__ == "__main__":
    main()
