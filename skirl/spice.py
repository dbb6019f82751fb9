"""ngspice runs of the decks that the command benches write."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

FAILURE = re.compile(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                     r"unable to open|is not available or has zero length")


@dataclass
class Run:
    process: subprocess.Popen
    deck: Path


def start(deck, text):
    """Write a deck and start ngspice on it in the deck's folder."""
    deck = Path(deck)
    deck.write_text(text)
    # ngspice's notes go to stderr, apart, because a note can land inside an echoed line
    with open(deck.with_suffix(".log"), "w") as output, open(deck.with_suffix(".err"), "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=errors)
    return Run(process, deck)


def finish(run, error=RuntimeError):
    """The run's log, once ngspice has ended without an error."""
    code = run.process.wait()
    log = run.deck.with_suffix(".log")
    notes = run.deck.with_suffix(".err")
    text = log.read_text()
    failure = FAILURE.search(text + notes.read_text())
    if code != 0 or failure:
        reason = f"status {code}" if failure is None else repr(failure.group(0).strip())
        raise error(f"ngspice failed on {run.deck} ({reason}), see {log} and {notes}")
    return text


def run(deck, text, error=RuntimeError):
    return finish(start(deck, text), error)


def stop(runs):
    for each in runs:
        if each.process.poll() is None:
            each.process.kill()
            each.process.wait()
