# =============================================================================
# progress.py    Progress lines as steps end, and a closing table
# =============================================================================

import sys
import threading
import time


def reported(progress, label, step, function, *args, detail=""):
    """function(*args), with a progress line that says whether it failed.

    detail may be text, or a function of the result that gives it.
    """
    try:
        result = function(*args)
    except Exception:
        progress(label, step, "failed")
        raise
    progress(label, step, "done", detail(result) if callable(detail) else detail)
    return result


class Progress:
    """Prints one flushed line per step, with the elapsed time, and keeps each step's last status."""

    def __init__(self, command, out=None):
        self.command = command
        self.out = out or sys.stdout
        self.start = time.monotonic()
        self.status = {}
        self.lock = threading.Lock()

    def __call__(self, label, step, status="done", detail=""):
        elapsed = time.monotonic() - self.start
        text = f"{self.command}: {elapsed:7.1f} s  {label:<22} {step:<10} {status}"
        with self.lock:
            self.status[(label, step)] = status
            print(f"{text}  {detail}".rstrip(), file=self.out, flush=True)

    def failed(self):
        return [key for key, status in self.status.items() if status == "failed"]

    def table(self):
        labels, steps = [], []
        for label, step in self.status:
            if label not in labels:
                labels.append(label)
            if step not in steps:
                steps.append(step)
        width = max([len(label) for label in labels] + [4])
        columns = [max(len(step), 7) for step in steps]
        lines = ["  ".join([f"{'':<{width}}"] + [f"{step:<{w}}" for step, w in zip(steps, columns)])]
        for label in labels:
            cells = [f"{self.status.get((label, step), '-'):<{w}}" for step, w in zip(steps, columns)]
            lines.append("  ".join([f"{label:<{width}}"] + cells))
        elapsed = time.monotonic() - self.start
        lines.append(f"{self.command} took {elapsed:.0f} s")
        return "\n".join(line.rstrip() for line in lines)

    def close(self):
        with self.lock:
            print(self.table(), file=self.out, flush=True)
