"""Fault-table rows of a stage's limit controls: written as JSON lines for `make faults` (tests/flow/test_faults.py)
and printed, one line a row. A row is caught when the pristine input passed and the damaged one did not."""
import json

from inputs import write_atomic


def write_rows(path, rows):
    """Write `rows` (dicts with fault, check, pristine_ok, damaged_ok, detail, pristine_detail) to `path`, print each,
    and return a failure message for every row not caught."""
    write_atomic(path, "".join(json.dumps(r) + "\n" for r in rows))
    missed = []
    for r in rows:
        ok = r["pristine_ok"] and not r["damaged_ok"]
        print(f"{'caught' if ok else 'NOT CAUGHT'}  {r['fault']} | {r['check']}: {r['detail']}; {r['pristine_detail']}")
        if not ok:
            missed.append(f"limit control not caught: {r['fault']}: {r['detail']}; {r['pristine_detail']}")
    return missed
