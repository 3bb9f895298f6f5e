import math
import re
import subprocess
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}

_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def number(text):
    """A SPICE number such as 4.6n, 100f, 5g or 1e-12."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def params(text):
    """The top-level .param assignments of a netlist, as numbers; a subcircuit's own .param lines stay local to it."""
    found = {}
    depth = 0
    for line in text.splitlines():
        word = line.lower().split()[0] if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".param" and depth == 0:
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                found[name.lower()] = number(value)
    return found


def instance(text, name):
    """Nodes and keyword values of one instance line, braces resolved against the .params."""
    values = params(text)
    lines = [line.split() for line in text.splitlines() if line.split() and line.split()[0].lower() == name]
    if len(lines) != 1:
        raise ValueError(f"instance {name} appears {len(lines)} times")
    fields = lines[0][1:]
    nodes = [field for field in fields if "=" not in field]
    keywords = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            value = value.strip("{}").lower()
            keywords[key.lower()] = values[value] if value in values else number(value)
    return nodes, keywords


def expand(path, skip=()):
    """Text of a netlist with its .include lines inlined, leaving out the files named in skip.

    The sign-off supplies some cells itself (the extracted core), so their schematic files stay out.
    """
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
        if match:
            target = (path.parent / match[1]).resolve()
            if target.name not in skip:
                lines.append(expand(target, skip))
            continue
        lines.append(line)
    return "\n".join(lines)


def run(deck, folder, name, timeout=600):
    """Run a deck in batch mode in folder and return its output; any ngspice error raises."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)
              and "errors: 0" not in line.lower()]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck_path} (exit {done.returncode}): " + " | ".join(errors[:3]))
    return output


def read_table(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames, by column name.

    wrdata writes a complex vector as two columns of the same name, real then imaginary, and those come back
    as complex numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    text = path.read_text()
    # ngspice ends every row with a newline, so a file without one was cut off, perhaps inside a number
    if not text.endswith("\n"):
        raise ValueError(f"{path} does not end with a whole row")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data")
    header = [name.lower() for name in lines[0]]
    rows = []
    for count, fields in enumerate(lines[1:], start=1):
        if len(fields) != len(header):
            raise ValueError(f"{path}: row {count} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: row {count} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: row {count} holds a value that is not finite")
        rows.append(values)

    table = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            table[name] = [complex(row[index], row[index + 1]) for row in rows]
            index += 2
        else:
            table[name] = [row[index] for row in rows]
            index += 1
    missing = [column for column in columns if column.lower() not in table]
    if missing:
        raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
    return {column: table[column.lower()] for column in columns}
