"""What the run records in doc/runs share: the result lines that `signoff sim` prints for one
bench, read strictly (a line that starts with the bench's name must be `BENCH POINT:
name=value, ...` with a finite number in every figure, or reading fails), the commit that a
record names, and its reStructuredText tables."""

import math
import re
import subprocess


def result_lines(text, bench, error):
    """(point, figures) for every result line of bench, in the order given; a garbled one raises
    error, and so does a figure that is not a finite number."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(bench + " "):
            continue
        match = re.match(rf"^{bench} ([^:]+): (.+)$", line)
        if not match:
            raise error(f"line {number} is not a result line: {line}")
        figures = {}
        for part in match[2].split(", "):
            name, equals, value = part.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise error(f"line {number} has no number for {name.strip() or part!r}: {line}") from None
            if not equals or not math.isfinite(figures[name.strip()]):
                raise error(f"line {number} has no number for {name.strip()}: {line}")
        found.append((match[1].strip(), figures))
    return found


def commit_name(error):
    """The commit of the working tree, with -dirty when it has changes; error if git cannot tell."""
    described = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if described.returncode != 0 or not described.stdout.strip():
        raise error("the commit could not be read")
    return described.stdout.strip()


def table(header, rows):
    """A list-table with a header row."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in row[1:])
    return lines
