"""python3 -m screen START.csv END.csv"""
import sys

from screen.rule import LIMIT_UV, ScreenError, screen


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m screen START.csv END.csv", file=sys.stderr)
        return 2
    try:
        verdicts = screen(*arguments)
    except ScreenError as error:
        print(f"error: {error}; no verdict", file=sys.stderr)
        return 2
    for verdict in verdicts:
        result = "pass" if verdict.passed else "FAIL"
        print(f"{verdict.part}: droop {verdict.droop_uv:.1f} uV over 32 ms at 70 C "
              f"(limit {LIMIT_UV:g} uV) {result}")
    failed = sum(not verdict.passed for verdict in verdicts)
    print(f"{len(verdicts) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
