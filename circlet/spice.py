import re
import subprocess
from pathlib import Path

FAILED = re.compile(r"^\s*(error|fatal)|aborted|no such vector|simulation interrupted|timestep too small",
                    re.IGNORECASE | re.MULTILINE)
TAIL = 20


class SpiceError(RuntimeError):
    """An ngspice run that exited non-zero, reported an error or had no deck."""

    def __init__(self, deck, log):
        self.deck = Path(deck)
        self.tail = "".join(log.splitlines(keepends=True)[-TAIL:])
        super().__init__(f"ngspice failed on {self.deck}\n{self.tail}".rstrip())


def run(deck):
    """Run one deck in batch mode in its own folder; the log, kept beside it with the suffix .log."""
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceError(deck, "no such deck")
    log = deck.with_suffix(".log")
    try:
        with log.open("w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise SpiceError(deck, str(error)) from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or FAILED.search(text):
        raise SpiceError(deck, text)
    return text
