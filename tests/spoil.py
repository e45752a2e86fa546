"""Ways to spoil a bench's written table, for the tests that a post fails on a bad record."""


def garble(path, row=500):
    """One value of one row made unreadable."""
    lines = path.read_text().splitlines()
    lines[row] = lines[row].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def shorten(path, row=500, fields=3):
    """One row missing its last fields."""
    lines = path.read_text().splitlines()
    lines[row] = " ".join(lines[row].split()[:-fields])
    path.write_text("\n".join(lines) + "\n")


def cut(path, rows):
    """The record stopped after its first rows."""
    path.write_text("\n".join(path.read_text().splitlines()[:rows]) + "\n")
