"""SPICE text as logical lines, with continuations joined."""


def logical_lines(text):
    """(first line number, line) for each logical line, a '+' line joined to the one before."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.rstrip("\n")))
    return joined
