"""Wall time of each bench run in a signoff run folder"""

import sys
from pathlib import Path


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bocca_dq")
    logs = sorted(out.rglob("command.log"))
    if not logs:
        print(f"no bench runs under {out}")
        return 1
    starts = [log.with_name("command.log.cmd").stat().st_mtime for log in logs
              if log.with_name("command.log.cmd").is_file()]
    if not starts:
        print(f"no bench run under {out} has its command.log.cmd")
        return 1
    first = min(starts)
    print(f"{'run':52} {'start min':>9} {'wall min':>9}")
    for log in logs:
        command = log.with_name("command.log.cmd")
        if not command.is_file():
            print(f"{str(log.parent.relative_to(out)):52} no command.log.cmd")
            continue
        start = command.stat().st_mtime
        print(f"{str(log.parent.relative_to(out)):52} {(start - first) / 60:9.1f} "
              f"{(log.stat().st_mtime - start) / 60:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
