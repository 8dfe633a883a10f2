# Known-answer test helpers
import sys

failures = []


def check(name, condition, detail=""):
    print(f"{'ok  ' if condition else 'FAIL'} {name} {detail}", flush=True)
    if not condition:
        failures.append(name)


def close(a, b, tolerance):
    return abs(a - b) <= tolerance * max(abs(a), abs(b))


def fails(name, action, error_type):
    """The action must raise error_type."""
    try:
        action()
    except error_type as error:
        check(name, True, f"({error})")
        return
    check(name, False, "(did not fail)")


def finish():
    print(f"{len(failures)} failed" if failures else "all passed", flush=True)
    sys.exit(1 if failures else 0)
