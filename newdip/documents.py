"""Generated parts of the documents."""

from pathlib import Path


class MarkerError(ValueError):
    """A document without the markers of its generated part."""


def replace_between(document, begin, end, lines, run):
    """Put lines, headed by the run that made them, between a document's two markers."""
    document = Path(document)
    text = document.read_text()
    if begin not in text or end not in text:
        raise MarkerError(f"{document} has no markers {begin!r} and {end!r}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    document.write_text(head + "\n".join([begin, "", f"Run: {run}.", ""] + list(lines) + ["", end]) + tail)
