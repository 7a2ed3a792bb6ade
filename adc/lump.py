import argparse
import re
import sys
from pathlib import Path

KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$", re.IGNORECASE)
KIT_RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$", re.IGNORECASE)
TOKEN = re.compile(r"""\S*'[^']*'\S*|\S*\{[^}]*\}\S*|\S+""")


class LumpError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$", "", raw).rstrip()
        if line.startswith("+"):
            if not lines:
                raise LumpError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(texts):
    """Name (lower case) -> (header tokens, body lines) of every subcircuit in the texts."""
    subckts = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            if not words or line.lstrip().startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise LumpError("nested .subckt %s" % words[1])
                current = (words[1].lower(), TOKEN.findall(line), [])
            elif keyword == ".ends":
                if current is None:
                    raise LumpError(".ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(line)
        if current is not None:
            raise LumpError("subcircuit %s has no .ends" % current[0])
    return subckts


def set_parameter(tokens, name, value):
    for k, token in enumerate(tokens):
        if token.lower().startswith(name + "="):
            tokens[k] = "%s=%s" % (name, value)
            return
    tokens.append("%s=%s" % (name, value))


def copy_name(name, n):
    """Name of a lumped copy. A kit cell's copy loses the kit prefix, which signoff keeps for the kit."""
    return "%s_x%d" % (re.sub(r"^sky130_fd_sc_\w\w__", "hd_", name, flags=re.IGNORECASE), n)


def instance_model(tokens):
    """Index of the subcircuit name on an X line: the last token before the first parameter."""
    for k, token in enumerate(tokens):
        if "=" in token:
            return k - 1
    return len(tokens) - 1


def lump_line(line, n, subckts, wanted):
    tokens = TOKEN.findall(line)
    kind = tokens[0][0].lower()
    if kind == "x":
        k = instance_model(tokens)
        model = tokens[k]
        if KIT_RESISTOR.match(model):
            # ngspice drops m on the kit's resistor subcircuits, so the resistor is repeated.
            return "\n".join(" ".join(["%s_%d" % (tokens[0], k)] + tokens[1:]) for k in range(n))
        if KIT_DEVICE.match(model):
            set_parameter(tokens, "mult", str(n))
            set_parameter(tokens, "m", str(n))
        elif model.lower() in subckts:
            if any(t.lower().startswith("m=") for t in tokens[k + 1:]):
                raise LumpError("%s: m= on a subcircuit instance" % tokens[0])
            tokens[k] = copy_name(model, n)
            wanted.append(model.lower())
        else:
            raise LumpError("%s: subcircuit %s is neither the kit's nor in the inputs" % (tokens[0], model))
    elif kind == "c":
        tokens[3] = "{(%s)*%d}" % (tokens[3].strip("{}'"), n)
    elif kind == "r":
        tokens[3] = "{(%s)/%d}" % (tokens[3].strip("{}'"), n)
    elif kind == "i":
        tokens[3:] = ["{(%s)*%d}" % (" ".join(tokens[3:]).strip("{}'"), n)]
    elif kind == "b":
        expression = " ".join(tokens[3:])
        match = re.match(r"^i\s*=\s*(.*)$", expression, re.IGNORECASE)
        if match:
            tokens[3:] = ["i = %d * (%s)" % (n, match.group(1))]
        elif not re.match(r"^v\s*=", expression, re.IGNORECASE):
            raise LumpError("%s: behavioural source is neither v= nor i=" % tokens[0])
    elif kind == "v":
        pass
    else:
        raise LumpError("%s: no lumping rule for this element" % tokens[0])
    return " ".join(tokens)


def lump(texts, tops, n):
    if n < 2:
        raise LumpError("lump factor must be at least 2, got %d" % n)
    subckts = read_subckts(texts)
    wanted = [top.lower() for top in tops]
    done = []
    out = []
    while wanted:
        name = wanted.pop(0)
        if name in done:
            continue
        if name not in subckts:
            raise LumpError("subcircuit %s not found" % name)
        header, body = subckts[name]
        header = list(header)
        header[1] = copy_name(header[1], n)
        out.append(" ".join(header))
        for line in body:
            out.append(lump_line(line, n, subckts, wanted))
        out.append(".ends")
        out.append("")
        done.append(name)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write N-fold lumped copies of SPICE subcircuits.")
    parser.add_argument("--top", action="append", required=True, help="subcircuit to lump, with all it holds")
    parser.add_argument("-n", type=int, default=310)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("inputs", nargs="+")
    args = parser.parse_args(argv)
    try:
        texts = [Path(p).read_text() for p in args.inputs]
        text = lump(texts, args.top, args.n)
    except (OSError, LumpError) as error:
        print("lump: %s" % error, file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("* Generated by adc/lump.py from %s; do not edit.\n%s"
                                 % (" ".join(args.inputs), text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
