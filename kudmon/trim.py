"""Production trim of the kudmon falling threshold.

One reading V_read of the falling threshold, taken at 27 C with the nominal
code 16, gives the effective reference VREF_eff = V_read * r_fall(16) (the
comparator offset and the reference error folded in).  The trim code is the
tap c whose threshold VREF_eff / r_fall(c) is nearest the aim, 2.51 V at
27 C.  The reading is out of range, and refused, when the aim lies more than
half a step beyond the threshold of code 0 or code 31.

The aim is 10 mV above the specification's 2.50 V because the threshold
drifts from 27 C: the reference's curvature takes it 10..28 mV down at 105 C
and -8..+7 mV at -40 C over the corners (make model-records), so a 27 C
aim 10 mV high centres the drift.

r_fall(c) comes from kudmon/divider_ratios.csv, which cells/divider.py writes
with the netlist: 32 codes in equal steps of 0.629 % of r_fall(16), so that
readings from about 2.27 to 2.77 V trim to the aim (codes 31 and 0 bring a
reference 9.4 % below and 10.1 % above nominal to 2.50 V).  The pins carry bit 4 inverted: pins = code XOR 0b10000.

    python3 -m kudmon.trim 2.531          ->  code = 15 / pins = 11111
"""
import argparse
import csv
import math
import pathlib
import sys

TABLE = pathlib.Path(__file__).resolve().parent / "divider_ratios.csv"
TARGET_V = 2.50
AIM_V = 2.51
CODE_NOMINAL = 16
CODE_SAFE = 0
N_CODES = 32
COLUMNS = ["code", "pins", "r_fall", "r_rise"]


class TrimError(ValueError):
    """A reading or a ratio table that the trim cannot use."""


def pins(code):
    """Pin levels TRIM4..TRIM0 for a code as a string 'b4b3b2b1b0' (bit 4 inverted)."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < N_CODES:
        raise TrimError(f"code must be an integer 0..{N_CODES - 1}, got {code!r}")
    return format(code ^ 0b10000, "05b")


def load_table(path=TABLE):
    """r_fall of codes 0..31 from the ratio table; TrimError if missing or garbled."""
    return load_ratios(path)[0]


def load_ratios(path=TABLE):
    """r_fall and r_rise of codes 0..31 from the ratio table; TrimError if missing or garbled."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise TrimError(f"ratio table {path} cannot be read: {e.strerror or e}") from None
    lines = [l for l in text.splitlines() if l.strip() and not l.lstrip().startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or [h.strip() for h in rows[0]] != COLUMNS:
        raise TrimError(f"ratio table {path}: header must be {','.join(COLUMNS)}")
    body = rows[1:]
    if len(body) != N_CODES:
        raise TrimError(f"ratio table {path}: {len(body)} rows, expected {N_CODES}")
    r_fall, r_rise = [], []
    for i, row in enumerate(body):
        where = f"ratio table {path}, row {i + 1}"
        if len(row) != len(COLUMNS):
            raise TrimError(f"{where}: {len(row)} fields, expected {len(COLUMNS)}")
        code_s, pins_s, rf_s, rr_s = (f.strip() for f in row)
        if code_s != str(i):
            raise TrimError(f"{where}: code {code_s!r}, expected {i}")
        if pins_s != pins(i):
            raise TrimError(f"{where}: pins {pins_s!r}, expected {pins(i)}")
        try:
            rf, rr = float(rf_s), float(rr_s)
        except ValueError:
            raise TrimError(f"{where}: ratios {rf_s!r}, {rr_s!r} are not numbers") from None
        if not (0.0 < rr < rf < 1.0):
            raise TrimError(f"{where}: need 0 < r_rise < r_fall < 1, got {rr}, {rf}")
        r_fall.append(rf)
        r_rise.append(rr)
    if any(b >= a for a, b in zip(r_fall, r_fall[1:])):
        raise TrimError(f"ratio table {path}: r_fall must fall strictly with the code")
    return r_fall, r_rise


def reading(value):
    """A threshold reading in volts: a positive finite number, else TrimError."""
    if value is None or (isinstance(value, str) and not value.strip()):
        raise TrimError("threshold reading is missing")
    if isinstance(value, bool):
        raise TrimError(f"threshold reading {value!r} is not a number")
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"threshold reading {value!r} is not a number") from None
    if not math.isfinite(v) or v <= 0.0:
        raise TrimError(f"threshold reading {value!r} must be a positive number of volts")
    return v


def thresholds(v_read, r_fall):
    """Falling thresholds of codes 0..31 predicted from the reading at code 16."""
    vref_eff = v_read * r_fall[CODE_NOMINAL]
    return [vref_eff / r for r in r_fall]


def trim_code(v_read, table=TABLE, target=AIM_V):
    """Trim code for one reading V_read (volts) of the falling threshold at code 16."""
    v_read = reading(v_read)
    r_fall = load_table(table) if isinstance(table, (str, pathlib.Path)) else list(table)
    vth = thresholds(v_read, r_fall)
    low_edge = vth[0] - (vth[1] - vth[0]) / 2
    high_edge = vth[-1] + (vth[-1] - vth[-2]) / 2
    if not low_edge <= target <= high_edge:
        raise TrimError(
            f"reading {v_read:.4f} V is out of the trim range: codes 0..{N_CODES - 1} give "
            f"{vth[0]:.4f}..{vth[-1]:.4f} V, {target:.3f} V is more than half a step outside")
    return min(range(N_CODES), key=lambda c: (abs(vth[c] - target), c))


def low_top(table=TABLE):
    """Highest answer that logic/trim_search.sv must try upward before its safe code.

    Between its approximation trials the search returns to the safe code 0,
    where a BAD set by a trial clears only if VDD lies above code 0's rising
    threshold, VREF / r_rise(0).  A part whose answer is a holds VDD at or
    above code a - 1's falling threshold, VREF / r_fall(a - 1), and no
    higher than code a's, so its BAD surely clears when r_fall(a - 1) <=
    r_rise(0).  The answers where that fails are tried first: LOW_TOP is the
    highest of them.  TrimError if the table is missing or garbled.
    """
    r_fall, r_rise = load_ratios(table)
    return max(a for a in range(1, N_CODES) if r_fall[a - 1] > r_rise[CODE_SAFE])


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m kudmon.trim", description=__doc__.splitlines()[0])
    ap.add_argument("v_read", help="falling threshold read at 27 C with code 16, in volts")
    ap.add_argument("--table", default=str(TABLE), help="ratio table (default: %(default)s)")
    a = ap.parse_args(argv)
    try:
        code = trim_code(a.v_read, a.table)
    except TrimError as e:
        print(f"trim: {e}", file=sys.stderr)
        return 2
    print(f"code = {code}")
    print(f"pins = {pins(code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
