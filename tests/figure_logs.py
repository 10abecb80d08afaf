"""Figure log editing for the record tests"""


def changed(text, **changes):
    """Return a log with figures changed, or left out where the value is None."""
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} = {changes[name]}"
        lines.append(line)
    return "\n".join(lines) + "\n"
