"""python3 -m screen [--hold MS] START.csv END.csv"""
import sys

from screen.rule import HOLD_MS, LIMIT_UV, ScreenError, screen

USAGE = "usage: python3 -m screen [--hold MS] START.csv END.csv"


def main(arguments):
    hold_ms = HOLD_MS
    if arguments[:1] == ["--hold"]:
        try:
            hold_ms = float(arguments[1])
        except (IndexError, ValueError):
            print(USAGE, file=sys.stderr)
            return 2
        arguments = arguments[2:]
    if len(arguments) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        verdicts = screen(*arguments, hold_ms=hold_ms)
    except ScreenError as error:
        print(f"error: {error}; no verdict", file=sys.stderr)
        return 2
    for verdict in verdicts:
        result = "pass" if verdict.passed else "FAIL"
        print(f"{verdict.part}: droop {verdict.droop_uv:.1f} uV over {verdict.hold_ms:g} ms at 70 C "
              f"(limit {LIMIT_UV:g} uV) {result}")
    failed = sum(not verdict.passed for verdict in verdicts)
    print(f"{len(verdicts) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
