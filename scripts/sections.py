"""Replace a generated section of a document."""
import sys
from pathlib import Path


def replace_section(path, begin, end, lines, who):
    """Put lines between the markers begin and end of the file at path."""
    text = Path(path).read_text()
    head, marker, rest = text.partition(begin)
    if not marker:
        sys.exit(f"{who}: {path} has no generated section")
    _, end_marker, tail = rest.partition(end)
    if not end_marker:
        sys.exit(f"{who}: the generated section of {path} has no end")
    Path(path).write_text(head + "\n".join(lines) + tail)


def unmet_rows(path="signoff/pending"):
    """Rows that the sign-off run meets only on a netlist that leaves a load out, as {row: reason}.

    signoff/pending lists them under the key spec:NAME, which names no signoff
    configuration, so the documents mark them not met beside the run's figure."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.startswith("spec:"):
            rows[key.removeprefix("spec:")] = reason.strip()
    return rows
