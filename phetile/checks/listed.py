"""Misses of the project's own checks that signoff/pending lists, read as signoff reads its rows."""

from pathlib import Path

PENDING = "signoff/pending"


class PendingError(RuntimeError):
    pass


def pending_keys(path=PENDING):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"cannot read {path}: {error.strerror or error}") from None
    keys = []
    for line in text.splitlines():
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 2:
            raise PendingError(f"{path}: the row '{line.strip()}' gives no reason")
        keys.append(words[0])
    return keys


def judge(failures, prefix, keys, pending=PENDING):
    """Split failures (key to message) into listed misses and failures; a listed row of this check
    under which nothing fails is a failure too, as signoff holds its own rows."""
    listed = {key: message for key, message in failures.items() if key in keys}
    failing = [message for key, message in failures.items() if key not in keys]
    failing += [f"{key} is listed in {pending} but nothing fails under it" for key in keys
                if key.startswith(prefix + ":") and key not in failures]
    return listed, failing


def run(name, measure, pending, errors):
    """Measure, judge the failures against the pending rows and report; an error of errors fails."""
    try:
        lines, failures = measure()
        listed, failing = judge(failures, name, pending_keys(pending), pending)
    except (PendingError, *errors) as error:
        lines, listed, failing = [], {}, [f"{name}: {error}"]
    return report(name, lines, listed, failing, pending)


def report(name, lines, listed, failing, pending):
    """Print a check's figures, its listed misses and its failures; the exit status."""
    for line in lines:
        print(line)
    for message in listed.values():
        print(f"MISS {message} (listed in {pending})")
    for message in failing:
        print(f"FAIL {message}")
    print(f"{name} check {'failed' if failing else 'passed'}" + (f", {len(listed)} listed misses" if listed else ""))
    return 1 if failing else 0
