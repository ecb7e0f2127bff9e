"""Record tables in the documents: reStructuredText list tables between marker comments."""


class RecordError(ValueError):
    pass


def begin_marker(name):
    return f".. records: {name}"


def end_marker(name):
    return f".. end of records: {name}"


def replace_section(text, name, body):
    """text with the lines between the two markers of name replaced by body."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == begin_marker(name)]
    ends = [index for index, line in enumerate(lines) if line.strip() == end_marker(name)]
    if len(begins) != 1 or len(ends) != 1:
        raise RecordError(f"the document needs exactly one '{begin_marker(name)}' and one '{end_marker(name)}' line")
    if ends[0] < begins[0]:
        raise RecordError(f"'{end_marker(name)}' comes before its start")
    new = lines[:begins[0] + 1] + [""] + body.rstrip("\n").splitlines() + [""] + lines[ends[0]:]
    return "\n".join(new) + "\n"


def list_table(header, rows):
    """A list-table with one header row. Every cell is text."""
    if not header or any(len(row) != len(header) for row in rows):
        raise RecordError("every row of a table needs as many cells as its header")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        cells = [str(cell) if str(cell) else "-" for cell in row]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"

