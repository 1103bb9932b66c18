def figures(capsys):
    """The "name = value" lines that a command printed, as numbers by name."""
    found = {}
    for line in capsys.readouterr().out.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found
