# ==============================================================================
# trim.py   curvature code search over all 16 codes at tt
# ==============================================================================
#
# Usage: python3 benches/trim.py [lin_r1 lin_r2]
# runs each linearity bench at tt for codes 0 to 15 through signoff sim and prints
# the table and the code of least endpoint nonlinearity for each range.

import subprocess
import sys

from measure import MeasureError, sim_line

CODES = range(16)
CONFIG = "signoff/paula.toml"


def parse(text, bench):
    """Figures per code from the output of signoff sim; every code must carry nonlin_c."""
    table = {}
    for line in text.splitlines():
        parsed = sim_line(line)
        if not parsed or parsed[0] != bench or parsed[1] != "tt" or "code" not in parsed[2]:
            continue
        _, _, at, figures = parsed
        try:
            code = float(at["code"])
        except ValueError:
            raise MeasureError(f"{bench}: code {at['code']} is not a number") from None
        if code != int(code) or int(code) not in CODES:
            raise MeasureError(f"{bench}: code {at['code']} is not one of 0 to 15")
        if figures is not None:
            table[int(code)] = figures
    missing = [code for code in CODES if "nonlin_c" not in table.get(code, {})]
    if missing:
        raise MeasureError(f"{bench}: no nonlinearity for codes {missing}")
    return table


def best(table):
    """Code of least nonlinearity; a tie goes to the code nearer the middle of the span."""
    return min(table, key=lambda code: (table[code]["nonlin_c"], abs(code - 7.5)))


def search(bench):
    codes = ",".join(str(code) for code in CODES)
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "--at", f"code={codes}"]
    run = subprocess.run(command, capture_output=True, text=True)
    print(" ".join(command))
    return parse(run.stdout, bench)


def show(bench, table):
    print(f"{bench}: code  nonlin_c  error_c  vo_0c_v")
    for code in CODES:
        figures = table[code]
        print(f"{bench}: {code:4d}  {figures['nonlin_c']:8.4f}  {figures.get('error_c', float('nan')):7.3f}"
              f"  {figures.get('vo_0c_v', float('nan')):7.4f}")
    print(f"{bench}: best code {best(table)}")


if __name__ == "__main__":
    try:
        for bench in sys.argv[1:] or ["lin_r1", "lin_r2"]:
            show(bench, search(bench))
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
