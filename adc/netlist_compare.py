import re
import sys
from pathlib import Path

WORD = re.compile(r"""(?:[^\s'"]+|'[^']*'|"[^"]*")+""")


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line: %r" % raw)
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Ports and devices of the one subcircuit in a netlist.

    Each device is (kind, nodes, parameters); for a subcircuit instance the kind is its model name.
    """
    ports, devices, inside = None, {}, False
    for line in logical_lines(text):
        words = WORD.findall(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise NetlistError("more than one subcircuit")
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            raise NetlistError("line outside the subcircuit: %r" % line)
        elif keyword.startswith("."):
            raise NetlistError("control line inside the subcircuit: %r" % line)
        else:
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().replace(" ", "").split("=", 1) for word in words[1:] if "=" in word)
            if keyword.startswith("x"):
                kind, nodes = positional[-1].lower(), positional[:-1]
            else:
                kind, nodes = keyword[0], positional
            if keyword in devices:
                raise NetlistError("device %s appears twice" % words[0])
            devices[keyword] = (kind, [node.lower() for node in nodes], parameters)
    if ports is None:
        raise NetlistError("no subcircuit")
    if inside:
        raise NetlistError("subcircuit without .ends")
    return ports, devices


def differences(old_text, new_text):
    """Every difference between two netlists, empty when they match device by device.

    Devices pair by instance name. Ports must match by name and order, and inner nets must map one to
    one, so a renamed inner net is no difference but a moved connection is.
    """
    old_ports, old = parse(old_text)
    new_ports, new = parse(new_text)
    found = []
    if old_ports != new_ports:
        found.append("ports %s against %s" % (" ".join(old_ports), " ".join(new_ports)))
    for name in sorted(set(old) - set(new)):
        found.append("device %s only in the first" % name)
    for name in sorted(set(new) - set(old)):
        found.append("device %s only in the second" % name)

    forward, backward = {port: port for port in old_ports}, {port: port for port in new_ports}
    for name in sorted(set(old) & set(new)):
        old_kind, old_nodes, old_parameters = old[name]
        new_kind, new_nodes, new_parameters = new[name]
        if old_kind != new_kind:
            found.append("%s is %s against %s" % (name, old_kind, new_kind))
        if old_parameters != new_parameters:
            changed = sorted(key for key in set(old_parameters) | set(new_parameters)
                             if old_parameters.get(key) != new_parameters.get(key))
            found.append("%s differs in %s" % (name, ", ".join(changed)))
        if len(old_nodes) != len(new_nodes):
            found.append("%s has %d pins against %d" % (name, len(old_nodes), len(new_nodes)))
            continue
        for pin, (a, b) in enumerate(zip(old_nodes, new_nodes)):
            if a not in forward and b not in backward:
                forward[a], backward[b] = b, a
            elif forward.get(a) != b or backward.get(b) != a:
                found.append("%s pin %d: %s against %s" % (name, pin + 1, a, b))
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m adc.netlist_compare OLD_SPICE NEW_SPICE", file=sys.stderr)
        return 2
    try:
        texts = [Path(path).read_text() for path in argv[1:]]
        found = differences(*texts)
        devices = len(parse(texts[0])[1])
    except (OSError, NetlistError) as error:
        print("netlist compare: %s" % error, file=sys.stderr)
        return 1
    for line in found:
        print(line)
    print("%s: %s" % (Path(argv[2]).name, "%d differences" % len(found) if found else "%d devices match" % devices))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
