"""Own rule check of a drawn layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hagstone.rules import RuleError, check  # noqa: E402


def main(paths):
    if not paths:
        print("check_rules: name at least one GDS file", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        print(f"check_rules: reading {path}", flush=True)
        try:
            report = check(path)
        except RuleError as error:
            print(f"check_rules: {error}", file=sys.stderr)
            return 2
        for name, count in report.counts.items():
            print(f"check_rules: {report.top} {name} {count}", flush=True)
        for violation in report.violations:
            print(f"check_rules: {report.top} {violation.rule} at {violation.box_um} um: {violation.text}", flush=True)
        verdict = "clean" if report.clean else f"{len(report.violations)} violations"
        print(f"check_rules: {report.top} LU.b and wide-line spacing {verdict}", flush=True)
        failed |= not report.clean
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
